import math
from pathlib import Path

import numpy as np

from eye.measure import edge_time

DT = 1e-12  # the model's integration step
BENCH_LOOP = (3.9e9, 0.34)  # two 1.5 nH wires, about 0.55 pF at OUT, the VCSEL's 50 ohm


class FitError(Exception):
    pass


def read_columns(path, names):
    """Columns of a wrdata file (one header line of vector names), by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise FitError(f"{path} holds no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)} in the header ({' '.join(header)})")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FitError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.isfinite(data).all():
        raise FitError(f"{path}: ragged or non-finite data")
    return [data[:, header.index(name)] for name in names]


# LA SMALL SIGNAL

def peaked_response(frequency, pole_hz, q, zero_hz):
    """H(jw) = (1 + s/wz) / (1 + s/(Q wp) + s^2/wp^2), broadcast over the parameter arrays."""
    s = 2j * np.pi * frequency
    wp = 2 * np.pi * pole_hz
    wz = 2 * np.pi * zero_hz
    return (1 + s / wz) / (1 + s / (q * wp) + (s / wp) ** 2)


def fit_la_response(frequency, magnitude, low_hz=10e6, floor_db=-10.0):
    """Gain at low_hz, then the pole, Q and zero that match |H| in dB down to floor_db."""
    magnitude = np.abs(magnitude)
    gain = float(np.interp(low_hz, frequency, magnitude))
    if not gain > 1:
        raise FitError(f"the LA gain at {low_hz / 1e6:g} MHz is {gain:.3g}")
    relative = 20 * np.log10(magnitude / gain)
    below = np.flatnonzero((frequency > low_hz) & (relative < floor_db))
    if len(below) == 0:
        raise FitError(f"the LA response never falls {-floor_db:g} dB")
    band = (frequency >= low_hz) & (frequency <= frequency[below[0]])
    f, target = frequency[band], relative[band]

    # coarse grid in log space, then two finer grids about the best point
    centre = np.log10([frequency[below[0]], 0.8, frequency[below[0]]])
    span = np.array([1.0, 0.7, 1.5])
    for _ in range(3):
        axes = [np.linspace(c - w, c + w, 41) for c, w in zip(centre, span)]
        pole, q, zero = np.meshgrid(*[10 ** a for a in axes], indexing="ij")
        model = 20 * np.log10(np.abs(peaked_response(f[:, None, None, None], pole, q, zero)))
        error = np.sqrt(np.mean((model - target[:, None, None, None]) ** 2, axis=0))
        best = np.unravel_index(np.argmin(error), error.shape)
        centre = np.array([axes[k][best[k]] for k in range(3)])
        span = span / 8
    pole_hz, q, zero_hz = 10 ** centre
    return {"la_gain": gain, "la_pole_hz": pole_hz, "la_q": q, "la_zero_hz": zero_hz,
            "la_fit_rms_db": float(error[best])}


# LA LARGE SIGNAL

def settled(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise FitError(f"no samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    return float(value[inside].mean())


def fit_la_step(time, pad, gate, rise_at, fall_at, window=0.5e-9):
    """Pad amplitude and edge, and the LA's limited swing (half of the differential peak to peak) and
    slew, the slew being the one that gives its 20-80 % edge."""
    fitted = {}
    for name, value in (("pad", pad), ("la", gate)):
        low = settled(time, value, rise_at - window, rise_at - 0.05e-9)
        high = settled(time, value, fall_at - window, fall_at - 0.05e-9)
        if not high - low > 0:
            raise FitError(f"the LA step has no {name} swing (low {low:.3g} V, high {high:.3g} V)")
        edge = 0.5 * (edge_2080(time, value, rise_at - 0.1e-9, low, high)
                      + edge_2080(time, value, fall_at - 0.1e-9, high, low))
        fitted[f"{name}_half_v"] = 0.5 * (high - low)
        fitted[f"{name}_edge_s"] = edge
    return {"pad_vpp": 2 * fitted["pad_half_v"], "pad_ramp_s": fitted["pad_edge_s"] / 0.6,
            "la_swing_v": fitted["la_half_v"], "la_slew": 0.6 * 2 * fitted["la_half_v"] / fitted["la_edge_s"],
            "la_edge_s": fitted["la_edge_s"]}


# OUTPUT STAGE

def fit_switch(drive, laser, gate_half):
    """Modulation and bias current at +/-gate_half, and the scale of the tanh steering law."""
    order = np.argsort(drive)
    drive, laser = drive[order], laser[order]
    low = float(np.interp(-gate_half, drive, laser))
    high = float(np.interp(gate_half, drive, laser))
    modulation = high - low
    if not modulation > 0:
        raise FitError(f"the output stage does not steer (high {high * 1e3:.3g} mA, low {low * 1e3:.3g} mA)")
    share = (laser - low) / modulation
    inside = (share > 0.1) & (share < 0.9)
    if np.count_nonzero(inside) < 3:
        raise FitError("too few points of the steering law between 10 and 90 %")
    x = np.arctanh(2 * share[inside] - 1)
    scale, _ = np.polyfit(x, drive[inside], 1)
    if not scale > 0:
        raise FitError(f"steering law scale {scale:.3g} V is not positive")
    return {"mod_a": modulation, "bias_a": low, "switch_scale_v": float(scale)}


def ringing(time, value, start, final, stop):
    """Natural frequency and damping from the first overshoot and undershoot (logarithmic decrement)."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside] - final

    # the overshoot starts where the edge first reaches its final value
    sign = np.sign(v)
    reached = np.flatnonzero(sign[1:] != sign[0])
    if len(reached) == 0:
        raise FitError("the laser current step never reaches its final value")
    t, v = t[reached[0] + 1:], v[reached[0] + 1:]
    turn = np.flatnonzero(np.diff(np.sign(np.diff(v))) != 0) + 1
    if len(turn) < 2:
        raise FitError("the laser current step shows no ringing to fit")
    first, second = turn[0], turn[1]
    if np.sign(v[first]) == np.sign(v[second]) or abs(v[second]) >= abs(v[first]):
        raise FitError("the laser current extrema after the step do not alternate and decay")
    half_period = t[second] - t[first]
    damped = math.pi / half_period
    decay = math.log(abs(v[first]) / abs(v[second])) / half_period
    natural = math.hypot(damped, decay)
    return natural / (2 * math.pi), decay / natural


def loop_guess(time, value, edges):
    """Log-decrement guesses of the edges (start, final, stop) that ring cleanly. An edge whose second
    extremum outgrows its first (both edges with a halved gate swing, for one) gives none. With no
    clean edge the guess is the loop of the bench's own elements, and the least-squares grid about it
    still fits both edges."""
    guesses = []
    for start, final, stop in edges:
        try:
            guesses.append(ringing(time, value, start, final, stop))
        except FitError:
            pass
    return guesses or [BENCH_LOOP]


def section_response(ramp_s, swing_v, scale_v, slew, loop_hz, loop_zeta, span_s=1.5e-9):
    """Step of the model's output stage and cathode loop, integrated as the model does, for a gate ramp
    from -swing_v to +swing_v over ramp_s. The current is normalised to the modulation and the slew is in
    modulations per second; slew, loop_hz and loop_zeta may be arrays of one shape, the response then has
    that shape and one more axis, time."""
    slew, loop_hz, loop_zeta = np.broadcast_arrays(*[np.asarray(value, dtype=float)
                                                     for value in (slew, loop_hz, loop_zeta)])
    steps = int(round(span_s / DT))
    gate = np.clip(np.arange(steps) * DT / ramp_s, 0, 1) * 2 * swing_v - swing_v
    steered = 0.5 * (1 + np.tanh(gate / scale_v))
    w = 2 * np.pi * loop_hz
    switched = np.full(slew.shape, steered[0])
    position = switched.copy()
    velocity = np.zeros(slew.shape)
    output = np.empty(slew.shape + (steps,))
    for k in range(steps):
        switched += np.clip(steered[k] - switched, -slew * DT, slew * DT)
        velocity += DT * (w * w * (switched - position) - 2 * loop_zeta * w * velocity)
        position += DT * velocity
        output[..., k] = position
    return (output - steered[0]) / (steered[-1] - steered[0])


def crossing(share, level):
    """First time (s, from the record's start) that each normalised rising record passes level."""
    above = share >= level
    if not above.any(axis=-1).all():
        raise FitError(f"a normalised edge never reaches {level:g}")
    index = np.maximum(np.argmax(above, axis=-1), 1)
    before = np.take_along_axis(share, index[..., None] - 1, axis=-1)[..., 0]
    after = np.take_along_axis(share, index[..., None], axis=-1)[..., 0]
    return (index - 1 + (level - before) / (after - before)) * DT


def edge_2080(time, value, start, low, high, span_s=1e-9):
    """20-80 % time of the edge after start, rising or falling from low to high, as eye.measure takes it."""
    edge = edge_time(time, value, start, start + span_s, min(low, high), max(low, high), high > low)
    if edge is None:
        raise FitError(f"the edge after {start * 1e9:g} ns does not pass 20 and 80 %")
    return edge


def fit_slew(measured, ramp_s, swing_v, scale_v, loop_hz, loop_zeta):
    """Slew, in modulations per second, whose 20-80 % edge is the measured one, for each loop."""
    loop_hz, loop_zeta = np.broadcast_arrays(np.asarray(loop_hz, float), np.asarray(loop_zeta, float))
    low, high = np.full(loop_hz.shape, 1e9), np.full(loop_hz.shape, 1e13)
    for _ in range(24):
        slew = np.sqrt(low * high)
        share = section_response(ramp_s, swing_v, scale_v, slew, loop_hz, loop_zeta)
        slower = crossing(share, 0.8) - crossing(share, 0.2) > measured
        low, high = np.where(slower, slew, low), np.where(slower, high, slew)
    return np.sqrt(low * high)


def fit_output_step(time, laser, rise_at, fall_at, ramp_s, swing_v, scale_v, mod_a):
    """Cathode loop frequency and damping, and the rise and fall slew, that make the model's output
    section follow the output stage's step for the same gate ramp: each slew gives its measured 20-80 %
    edge, and the loop is the one of least squared error over both edges."""
    high = settled(time, laser, fall_at - 0.5e-9, fall_at - 0.05e-9)
    low = settled(time, laser, time[-1] - 0.5e-9, time[-1])
    span = 1.5e-9
    grid = np.arange(0, span, DT)
    edges = []
    for name, at, sign in (("rise", rise_at, 1), ("fall", fall_at, -1)):
        share = (np.interp(at + grid, time, laser) - low) / (high - low)
        share = share if sign > 0 else 1 - share
        measured = float(crossing(share, 0.8) - crossing(share, 0.2))
        edges.append((name, share, measured))

    # log decrement for a first guess, then two grids about the best loop
    guesses = loop_guess(time, laser, [(rise_at, high, fall_at), (fall_at, low, time[-1])])
    centre = np.array([np.log10(np.mean([g[0] for g in guesses])), np.log10(np.mean([g[1] for g in guesses]))])
    span_log = np.array([0.15, 0.3])
    for _ in range(2):
        hz, zeta = np.meshgrid(*[10 ** np.linspace(c - w, c + w, 11) for c, w in zip(centre, span_log)],
                               indexing="ij")
        error = np.zeros(hz.shape)
        slews = {}
        for name, share, measured in edges:
            slews[name] = fit_slew(measured, ramp_s, swing_v, scale_v, hz, zeta)
            model = section_response(ramp_s, swing_v, scale_v, slews[name], hz, zeta, span)
            shift = crossing(model, 0.5) - crossing(share, 0.5)
            for index in np.ndindex(hz.shape):
                aligned = np.interp(grid + shift[index], grid, model[index])
                window = (grid > crossing(share, 0.5) - 0.1e-9) & (grid < crossing(share, 0.5) + 0.6e-9)
                error[index] += np.mean((aligned[window] - share[window]) ** 2)
        best = np.unravel_index(np.argmin(error), error.shape)
        centre = np.log10([hz[best], zeta[best]])
        span_log = span_log / 5
    fitted = {"loop_hz": float(hz[best]), "loop_zeta": float(zeta[best]),
              "output_fit_rms_pct": float(100 * np.sqrt(error[best] / 2))}
    for name, _, measured in edges:
        fitted[f"{name}_slew"] = float(slews[name][best]) * mod_a
        fitted[f"output_{name}_ps"] = measured * 1e12
    return fitted
