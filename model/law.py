"""Front-end model equations and their fits"""

import math

import numpy as np

SOURCE_OHMS = 50.0

# Parameters of the model, in the order of the table
NAMES = (
    "chain_gain",
    "chain_saturation_v",
    "chain_knee",
    "detector_slope_v",
    "attack_tau_s",
    "release_tau_s",
    "output_tau_s",
    "baseband_gain",
    "baseband_limit_v",
    "baseband_tau_s",
    "threshold_v",
)


class FitError(Exception):
    pass


def source_emf_v(dbm):
    """Peak EMF of a 50 ohm source whose available power is dbm."""
    return np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def chain_amplitude_v(emf, gain, saturation_v, knee):
    """Carrier amplitude at the detector input: linear gain with a smooth limit."""
    linear = gain * np.asarray(emf, dtype=float)
    return linear / (1 + (linear / saturation_v) ** (2 * knee)) ** (1 / (2 * knee))


def log_i0(z):
    """ln I0(z), without overflow for large z."""
    z = np.abs(np.asarray(z, dtype=float))
    small = z < 500
    safe = np.where(small, z, 0.0)
    large = np.where(small, 1.0, z)
    return np.where(small, np.log(np.i0(safe)), large - 0.5 * np.log(2 * np.pi * large) + np.log1p(1 / (8 * large)))


def detector_law_v(amplitude, slope_v):
    """Steady rep - sig for a carrier amplitude at the detector input.

    An exponential follower that must carry its source current on average settles where
    exp(-v/slope) I0(A/slope) = 1.
    """
    return slope_v * log_i0(np.asarray(amplitude, dtype=float) / slope_v)


def transfer_v(dbm, parameters):
    """Steady detector output for a source power, from the table's chain and law."""
    amplitude = chain_amplitude_v(source_emf_v(dbm), parameters["chain_gain"],
                                  parameters["chain_saturation_v"], parameters["chain_knee"])
    return detector_law_v(amplitude, parameters["detector_slope_v"])


def error_db(model_v, measured_v):
    """Error of the model in dB of detector output; fails on a level that is not positive."""
    model_v = np.asarray(model_v, dtype=float)
    measured_v = np.asarray(measured_v, dtype=float)
    if model_v.shape != measured_v.shape:
        raise FitError(f"{model_v.size} model levels against {measured_v.size} measured")
    if np.any(~np.isfinite(model_v)) or np.any(~np.isfinite(measured_v)):
        raise FitError("a detector level is not a number")
    if np.any(model_v <= 0) or np.any(measured_v <= 0):
        raise FitError("a detector level is not positive, so no dB error exists")
    return 20 * np.log10(model_v / measured_v)


def worst_error_db(model_v, measured_v):
    """Largest absolute dB error and its index."""
    errors = error_db(model_v, measured_v)
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), index


# Static fit

def _chain_law(dbm, vector):
    gain, slope, saturation, knee = np.exp(vector)
    return detector_law_v(chain_amplitude_v(source_emf_v(dbm), gain, saturation, knee), slope)


def _least_squares(residual, start, iterations):
    """Levenberg-Marquardt with a numerical Jacobian, bounded by a count."""
    vector = np.array(start, dtype=float)
    error = residual(vector)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, vector.size))
        for column in range(vector.size):
            shifted = vector.copy()
            shifted[column] += 1e-6
            jacobian[:, column] = (residual(shifted) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        for _ in range(20):
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = vector + step
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                vector, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or float(np.max(np.abs(step))) < 1e-9:
            break
    return vector, cost


def fit_law(dbm, measured_v):
    """Fit chain gain, compression and detector slope to measured detector levels, in dB.

    Returns the parameters and the fit's error at each level.
    """
    dbm = np.asarray(dbm, dtype=float)
    measured_v = np.asarray(measured_v, dtype=float)
    if dbm.size != measured_v.size:
        raise FitError(f"{dbm.size} levels against {measured_v.size} detector readings")
    if dbm.size < 5:
        raise FitError(f"{dbm.size} levels, the fit needs 5")
    if np.any(~np.isfinite(measured_v)) or np.any(measured_v <= 0):
        raise FitError("a detector level is not positive")
    if np.any(np.diff(dbm) <= 0):
        raise FitError("levels must rise")

    # Start from the square law of the lowest level and a limit above the highest.
    top = float(measured_v[-1])
    starts = []
    for slope in (0.035, 0.07):
        gain = math.sqrt(4 * slope * measured_v[0]) / float(source_emf_v(dbm[0]))
        for saturation in (1.2 * top, 3 * top):
            for knee in (1.0, 2.0):
                starts.append([gain, slope, saturation, knee])

    def residual(vector):
        with np.errstate(all="ignore"):
            model = _chain_law(dbm, vector)
            error = 20 * np.log10(np.maximum(model, 1e-300) / measured_v)
        return np.where(np.isfinite(error), error, 1e3)

    best = None
    for start in starts:
        vector, cost = _least_squares(residual, np.log(start), 200)
        if np.isfinite(cost) and (best is None or cost < best[1]):
            best = (vector, cost)
    if best is None:
        raise FitError("the law fit did not converge")
    gain, slope, saturation, knee = (float(value) for value in np.exp(best[0]))
    values = {"chain_gain": gain, "detector_slope_v": slope, "chain_saturation_v": saturation,
              "chain_knee": knee}
    return values, residual(best[0])


# Dynamics, stepped as the SystemVerilog model steps them

def detector_step(level_v, target_v, step_s, slope_v, attack_tau_s, release_tau_s):
    """Advance rep - sig by one step toward the level that the present carrier holds.

    exp(v/slope) relaxes exponentially toward I0(A/slope), which gives an exponential attack
    and a release that slews at slope/tau from a high level.
    """
    present = math.exp(level_v / slope_v)
    target = math.exp(target_v / slope_v)
    tau = attack_tau_s if target > present else release_tau_s
    return slope_v * math.log(target + (present - target) * math.exp(-step_s / tau))


def lowpass_step(level, target, step_s, tau_s):
    return target + (level - target) * math.exp(-step_s / tau_s)


def baseband_static_v(output_v, gain, limit_v, threshold_v):
    return limit_v * math.tanh(gain * (output_v - threshold_v) / limit_v)


def detector_response(time, target_v, start_v, slope_v, attack_tau_s, release_tau_s):
    """rep - sig at the hold nodes for a sampled steady target, from start_v."""
    level = start_v
    out = np.empty(len(time))
    out[0] = level
    for index in range(1, len(time)):
        level = detector_step(level, target_v[index], time[index] - time[index - 1],
                              slope_v, attack_tau_s, release_tau_s)
        out[index] = level
    return out


def lowpass_response(time, source, tau_s):
    level = source[0]
    out = np.empty(len(time))
    out[0] = level
    for index in range(1, len(time)):
        level = lowpass_step(level, source[index], time[index] - time[index - 1], tau_s)
        out[index] = level
    return out


def golden_search(cost, low, high, iterations=40):
    """Minimum of a one-dimensional cost over [low, high] in log scale, by a fixed count."""
    if not 0 < low < high:
        raise FitError(f"bad search range {low:g} to {high:g}")
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    c = b - ratio * (b - a)
    d = a + ratio * (b - a)
    cost_c, cost_d = cost(math.exp(c)), cost(math.exp(d))
    for _ in range(iterations):
        if cost_c < cost_d:
            b, d, cost_d = d, c, cost_c
            c = b - ratio * (b - a)
            cost_c = cost(math.exp(c))
        else:
            a, c, cost_c = c, d, cost_d
            d = a + ratio * (b - a)
            cost_d = cost(math.exp(d))
    best = math.exp((a + b) / 2)
    if not math.isfinite(cost(best)):
        raise FitError("the time constant fit found no finite cost")
    if best < low * 1.01 or best > high / 1.01:
        raise FitError(f"the time constant fit ran to the edge of its range ({best:g} s)")
    return best


# Parameter table

def write_table(path, parameters, comments=()):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write("# Lithe-Wake front-end model parameters\n")
        for comment in comments:
            handle.write(f"# {comment}\n")
        for name in NAMES:
            value = parameters[name]
            if not math.isfinite(value) or value <= 0 and name != "threshold_v":
                raise FitError(f"{name} = {value} is not a finite positive number")
            handle.write(f"{name} {value:.9g}\n")


def read_table(path):
    """Read a parameter table; fails on a missing file, a garbled line or a missing name."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    parameters = {}
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES:
            raise FitError(f"{path}:{number}: not a parameter line: {line.strip()}")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {words[1]}")
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise FitError(f"{path}: no value for {', '.join(missing)}")
    return parameters
