"""Layout builds at once"""

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("bias", "lna", "buffer", "detector", "baseband", "comparator")
COPIES = 3


def test_three_layout_builds_at_once(tmp_path):
    # Share one temporary folder between the builds, as parallel builds of planted faults do
    shared = tmp_path / "shared_tmp"
    shared.mkdir()
    environment = dict(os.environ, TMPDIR=str(shared))

    # Copy what make layout reads into three scratch trees
    copies = []
    for index in range(COPIES):
        copy = tmp_path / f"copy{index}"
        for name in ("layout", "spice"):
            shutil.copytree(os.path.join(ROOT, name), copy / name,
                            ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copy(os.path.join(ROOT, "Makefile"), copy / "Makefile")
        copies.append(copy)

    # Start the three builds together and wait for each
    print(f"building the layout in {COPIES} copies at once")
    builds = [subprocess.Popen(["make", "--no-print-directory", "layout"], cwd=copy, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
              for copy in copies]
    outputs = [build.communicate()[0] for build in builds]

    # Every build must end cleanly with every cell drawn
    for copy, build, output in zip(copies, builds, outputs):
        assert build.returncode == 0, f"make layout in {copy.name} failed:\n{output}"
        assert "Error" not in output, f"make layout in {copy.name} reported an error:\n{output}"
        for cell in CELLS:
            gds = copy / "build" / "layout" / f"{cell}.gds"
            assert gds.is_file() and gds.stat().st_size > 0, f"{copy.name} has no {cell}.gds"
