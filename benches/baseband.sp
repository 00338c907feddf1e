* Baseband stage testbench

* Hold the inputs 0.2 V under vdd, the highest the detectors sit (at slow), to check the pair's Vds at its worst.
.param incm = {vdd - 0.2}
.option method=gear reltol=1e-4

* linear stand-in with known figures
.subckt standin inp inn outp outn ib ith vdd vss gain=4 offset=7m cinp=300f cinn=450f
cp inp vss {cinp}
cn inn vss {cinn}
bp sidep vss v = 0.9 + {gain}*(v(inp) - v(inn) - {offset})/2
bn siden vss v = 0.9 - {gain}*(v(inp) - v(inn) - {offset})/2
* Size the pole capacitors so that the pole is 8 MHz with the 80 fF bench load added.
rp sidep outp 1k
rn siden outn 1k
cpolep outp vss 19.814p
cpolen outn vss 19.814p
btail tail vss v = 0.65
bib ib vss v = 0.55
bith ith vss v = 0.45
bsupply vdd vss i = 10u
.ends standin

* drive from two sources through 100 ohm
.subckt drive diff actp actn inp inn
bp srcp vss v = {incm} + v(diff)/2 + v(actp)
bn srcn vss v = {incm} - v(diff)/2 + v(actn)
vmeterp srcp meterp 0
vmetern srcn metern 0
rp meterp inp 100
rn metern inn 100
vvss vss 0 0
.ends drive

* stage under test
vdd_dut vdd_dut 0 {vdd}
vdiff_dut diff_dut 0 0
vactp_dut actp_dut 0 0
vactn_dut actn_dut 0 0
xdrive_dut diff_dut actp_dut actn_dut inp_dut inn_dut drive
xdut inp_dut inn_dut outp_dut outn_dut ib_dut ith_dut vdd_dut 0 baseband
* Feed the bias pins from the stage's own supply, so that idd includes them.
bib_dut vdd_dut ib_dut i = 5u*(temper + 273.15)/300.15
iith_dut vdd_dut ith_dut 1u
cloadp_dut outp_dut 0 80f
cloadn_dut outn_dut 0 80f

* stand-in, larger capacitance on inp
vdd_refa vdd_refa 0 {vdd}
vdiff_refa diff_refa 0 0
vactp_refa actp_refa 0 0
vactn_refa actn_refa 0 0
xdrive_refa diff_refa actp_refa actn_refa inp_refa inn_refa drive
xrefa inp_refa inn_refa outp_refa outn_refa ib_refa ith_refa vdd_refa 0 standin cinp=450f cinn=300f
cloadp_refa outp_refa 0 80f
cloadn_refa outn_refa 0 80f

* stand-in, larger capacitance on inn
vdd_refb vdd_refb 0 {vdd}
vdiff_refb diff_refb 0 0
vactp_refb actp_refb 0 0
vactn_refb actn_refb 0 0
xdrive_refb diff_refb actp_refb actn_refb inp_refb inn_refb drive
xrefb inp_refb inn_refb outp_refb outn_refb ib_refb ith_refb vdd_refb 0 standin cinp=300f cinn=450f
cloadp_refb outp_refb 0 80f
cloadn_refb outn_refb 0 80f

* stand-in with the sign swapped, which must give no threshold
vdd_refsign vdd_refsign 0 {vdd}
vdiff_refsign diff_refsign 0 0
vactp_refsign actp_refsign 0 0
vactn_refsign actn_refsign 0 0
xdrive_refsign diff_refsign actp_refsign actn_refsign inp_refsign inn_refsign drive
xrefsign inp_refsign inn_refsign outp_refsign outn_refsign ib_refsign ith_refsign vdd_refsign 0 standin gain=-4
cloadp_refsign outp_refsign 0 80f
cloadn_refsign outn_refsign 0 80f

* stand-in that never crosses in the sweep, which must give no threshold
vdd_refnone vdd_refnone 0 {vdd}
vdiff_refnone diff_refnone 0 0
vactp_refnone actp_refnone 0 0
vactn_refnone actn_refnone 0 0
xdrive_refnone diff_refnone actp_refnone actn_refnone inp_refnone inn_refnone drive
xrefnone inp_refnone inn_refnone outp_refnone outn_refnone ib_refnone ith_refnone vdd_refnone 0 standin offset=0.1
cloadp_refnone outp_refnone 0 80f
cloadn_refnone outn_refnone 0 80f

.control
set num_threads=1
set names = ( refa refb refsign refnone dut )
set failures = 0

foreach index 1 2 3 4 5
  set stage = $names[$index]
  echo "stage $stage"
  set found = 0

  * find the rising zero of outp - outn
  dc vdiff_$stage -0.02 0.04 0.1m
  let dout = v(outp_$stage) - v(outn_$stage)
  let last = length(dout) - 1
  if (dout[0] lt 0) and (dout[last] gt 0)
    let crossing = 1
    meas dc crossing when dout=0 rise=1
    if abs(crossing) lt 0.1
      set found = 1
      set threshold_v = "$&crossing"
    end
  end

  if $found eq 1
    * take the threshold-side Vds at rest, where it is lowest
    op
    let vds = v(outp_$stage) - v(x{$stage}.tail)
    let ibpin = v(ib_$stage)
    let ithpin = v(ith_$stage)
    set vds_v = "$&vds"
    set ib_v = "$&ibpin"
    set ith_v = "$&ithpin"

    * settle at the threshold
    alter vdiff_$stage dc = $threshold_v
    op
    let outcm = (v(outp_$stage) + v(outn_$stage))/2
    let idd = -i(vdd_$stage)
    set outcm_v = "$&outcm"
    set idd_a = "$&idd"

    * take gain and bandwidth from a differential input
    alter vdiff_$stage ac = 1
    ac dec 50 1k 1g
    let gainac = mag(v(outp_$stage) - v(outn_$stage))
    let gain = gainac[0]
    let corner = gain/sqrt(2)
    let rolloff = 0
    meas ac rolloff when gainac = corner fall=1
    if rolloff le 0
      set found = 0
    end
    set gain_v = "$&gain"
    set bw_hz = "$&rolloff"
    alter vdiff_$stage ac = 0

    * take each input capacitance with that input driven alone
    alter vactp_$stage ac = 1
    ac lin 1 1meg 1meg
    let cinp = imag(i(v.xdrive_{$stage}.vmeterp))/(2*pi*1e6)
    set cinp_f = "$&cinp"
    alter vactp_$stage ac = 0
    alter vactn_$stage ac = 1
    ac lin 1 1meg 1meg
    let cinn = imag(i(v.xdrive_{$stage}.vmetern))/(2*pi*1e6)
    set cinn_f = "$&cinn"
    alter vactn_$stage ac = 0
    alter vdiff_$stage dc = 0

    * keep the larger input capacitance
    let cin = $cinp_f
    if $cinn_f gt $cinp_f
      let cin = $cinn_f
    end
    set cin_f = "$&cin"
  end

  * compare the stand-ins with their known figures
  if $index le 2
    if $found eq 0
      echo "self-test $stage: failed, no threshold or bandwidth found"
      let count = $failures + 1
      set failures = "$&count"
    else
      compose got values $threshold_v $gain_v $vds_v $outcm_v $bw_hz $cin_f $idd_a $ib_v $ith_v
      compose want values 7m 4 0.236 0.9 8meg 450f 10u 0.55 0.45
      let error = abs(got/want - 1)
      if length(got) ne length(want)
        let error = 1
      end
      echo "self-test $stage: threshold, gain, vds, outcm, bw, cin, idd, ib, ith"
      echo "  measured $&got"
      echo "  expected $&want"
      if vecmax(error) gt 0.02
        echo "self-test $stage: failed, a figure is off by more than 2 %"
        let count = $failures + 1
        set failures = "$&count"
      else
        echo "self-test $stage: passed"
      end
    end
  end
  if ($index ge 3) and ($index le 4)
    if $found eq 1
      echo "self-test $stage: failed, threshold $threshold_v found where none exists"
      let count = $failures + 1
      set failures = "$&count"
    else
      echo "self-test $stage: passed, rejected"
    end
  end
end

* report the stage only after a clean self-test
echo "self-test failures: $failures"
if ($failures eq 0) and ($found eq 1)
  let threshold_mv = $threshold_v*1e3
  let vds_mv = $vds_v*1e3
  let bw_mhz = $bw_hz/1e6
  let cin_ff = $cin_f*1e15
  let cinp_ff = $cinp_f*1e15
  let cinn_ff = $cinn_f*1e15
  let idd_ua = $idd_a*1e6
  echo "gain = $gain_v"
  echo "threshold_mv = $&threshold_mv"
  echo "vds_mv = $&vds_mv"
  echo "outcm_v = $outcm_v"
  echo "bw_mhz = $&bw_mhz"
  echo "cin_ff = $&cin_ff"
  echo "cinp_ff = $&cinp_ff"
  echo "cinn_ff = $&cinn_ff"
  echo "idd_ua = $&idd_ua"
  echo "ib_v = $ib_v"
  echo "ith_v = $ith_v"
else
  echo "no figures: the self-test failed or the stage gave no threshold"
end
.endc
.end
