"""Fits of the real-number model's parameters to transistor runs, and the
parameter file that the model reads."""

import math

import numpy as np

KEYS = ("vq_v", "z_tia_ohm", "f0_tia_hz", "q_tia", "gain_stage", "gain_buffer", "r_d_ohm", "c_out_f",
        "c_unit_min_f", "c_unit_span_f", "v_mid_v", "v_width_v", "in_white_a2hz", "f_corner_hz",
        "idd_on_a", "idd_off_a", "t_start_s", "vdd_v", "servo_entry_us", "servo_tau_us", "servo_window_us")

BASE_UNITS = 8
VFINE_RANGE = (0.0, 1.8)


def pair(frequency, f0, q):
    s = 1j * np.asarray(frequency, float) / f0
    return 1 / (s * s + s / q + 1)


def fit_pair(frequency, response):
    """Low-frequency magnitude, natural frequency and Q of a complex pole
    pair fitted to a measured response.

    The response is normalised to its first point. The pair's phase is -90
    degrees at its natural frequency, where its magnitude is Q; that gives
    the start, and a search on the log error up to the frequency where the
    response has fallen 10 dB refines both."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.shape != response.shape or frequency.size < 10:
        raise ValueError("need a response of ten points or more")
    gain = abs(response[0])
    shape = response / response[0]
    phase = np.unwrap(np.angle(shape))
    below = np.nonzero(phase <= -math.pi / 2)[0]
    if below.size == 0:
        raise ValueError("the response never reaches -90 degrees")
    index = below[0]
    share = (phase[index - 1] + math.pi / 2) / (phase[index - 1] - phase[index])
    f0 = 10 ** (math.log10(frequency[index - 1]) + share * math.log10(frequency[index] / frequency[index - 1]))
    q = float(np.interp(math.log10(f0), np.log10(frequency), np.abs(shape)))

    fallen = np.nonzero(np.abs(shape) < 10 ** (-10 / 20))[0]
    if fallen.size == 0:
        raise ValueError("the response never falls 10 dB")
    band = slice(0, fallen[0] + 1)

    def cost(point):
        model = pair(frequency[band], point[0], point[1])
        return float(np.sum(np.abs(np.log(shape[band] / model)) ** 2))

    best = np.array([f0, q])
    scale = np.array([0.2, 0.2])
    for _ in range(60):
        improved = False
        for axis in range(2):
            for sign in (1, -1):
                trial = best.copy()
                trial[axis] *= 1 + sign * scale[axis]
                if cost(trial) < cost(best):
                    best, improved = trial, True
        if not improved:
            scale /= 2
        if scale.max() < 1e-5:
            break
    return gain, float(best[0]), float(best[1])


def fit_real_pole(frequency, magnitude):
    """Frequency of the one real pole that fits a measured magnitude best,
    in dB, from the first point up to the response's own -3 dB frequency.

    The gain stage with the buffer peaks slightly before it falls, so its
    -3 dB point alone would put the pole too low for the band below it."""
    frequency = np.asarray(frequency, float)
    level = 20 * np.log10(np.asarray(magnitude, float) / magnitude[0])
    fallen = np.nonzero(level <= -3)[0]
    if fallen.size == 0 or fallen[0] < 3:
        raise ValueError("the response does not fall 3 dB inside the table")
    band = slice(0, fallen[0] + 1)
    corner = frequency[fallen[0]]

    def cost(pole):
        return float(np.sum((level[band] + 10 * np.log10(1 + (frequency[band] / pole) ** 2)) ** 2))

    candidates = corner * np.logspace(-0.5, 0.8, 1301)
    best = min(candidates, key=cost)
    step = best * 0.002
    while step > best * 1e-7:
        best = min((best - step, best, best + step), key=cost)
        step /= 2
    return float(best)


def unit_law(voltage, c_min, c_span, v_mid, v_width):
    return c_min + c_span * (1 + np.tanh((np.asarray(voltage, float) - v_mid) / v_width)) / 2


def fit_bank(poles, r_d, c_out):
    """Varactor law of one bank unit from the output pole at each code and
    VFINE: the closed units are BASE_UNITS + code, and each pole is
    1 / (2 pi r_d (c_out + units c_unit(VFINE)))."""
    points = sorted(poles)
    if len(points) < 8:
        raise ValueError("too few bank points")
    voltage = np.array([vfine for _, vfine in points])
    units = np.array([BASE_UNITS + code for code, _ in points])
    measured = np.array([poles[point] for point in points])
    c_unit = (1 / (2 * math.pi * r_d * measured) - c_out) / units
    if np.any(c_unit <= 0):
        raise ValueError("a bank point gives no capacitance above c_out")

    def law_at(v_mid, v_width):
        """c_min and c_span by least squares for one transition, and the error."""
        shape = (1 + np.tanh((voltage - v_mid) / v_width)) / 2
        basis = np.column_stack((np.ones_like(shape), shape)) / c_unit[:, None]
        c_min, c_span = np.linalg.lstsq(basis, np.ones_like(shape), rcond=None)[0]
        error = np.sum((unit_law(voltage, c_min, c_span, v_mid, v_width) / c_unit - 1) ** 2)
        return error, c_min, c_span, v_mid, v_width

    def search(mids, widths, best):
        for v_mid in mids:
            for v_width in widths:
                trial = law_at(v_mid, v_width)
                if best is None or trial[0] < best[0]:
                    best = trial
        return best

    # a coarse grid, then a finer one around its best point
    best = search(np.linspace(-1.0, 3.0, 81), np.linspace(0.05, 3.0, 60), None)
    best = search(np.linspace(best[3] - 0.05, best[3] + 0.05, 21),
                  np.linspace(max(best[4] - 0.05, 0.01), best[4] + 0.05, 21), best)
    _, c_min, c_span, v_mid, v_width = best
    if c_min <= 0 or c_span <= 0:
        raise ValueError("the varactor law fit is not physical")

    fitted = 1 / (2 * math.pi * r_d * (c_out + units * unit_law(voltage, c_min, c_span, v_mid, v_width)))
    return {"c_unit_min_f": float(c_min), "c_unit_span_f": float(c_span), "v_mid_v": float(v_mid),
            "v_width_v": float(v_width), "worst_error_pct": float(100 * np.max(np.abs(fitted / measured - 1)))}


def output_pole(params, code, vfine):
    c_unit = unit_law(vfine, params["c_unit_min_f"], params["c_unit_span_f"], params["v_mid_v"], params["v_width_v"])
    return 1 / (2 * math.pi * params["r_d_ohm"] * (params["c_out_f"] + (BASE_UNITS + code) * float(c_unit)))


def trim_setting(params, target, vdd):
    """Code and VFINE that put the model's output pole at target: the code
    whose reach over VFINE holds it with the most room, then VFINE from the
    inverse of the varactor law."""
    low, high = VFINE_RANGE[0], min(VFINE_RANGE[1], vdd)
    best, room = None, -math.inf
    for code in range(8):
        spare = min(output_pole(params, code, low) - target, target - output_pole(params, code, high))
        if spare > room:
            best, room = code, spare
    c_unit = ((1 / (2 * math.pi * params["r_d_ohm"] * target)) - params["c_out_f"]) / (BASE_UNITS + best)
    share = 2 * (c_unit - params["c_unit_min_f"]) / params["c_unit_span_f"] - 1
    share = min(max(share, -1 + 1e-12), 1 - 1e-12)
    vfine = params["v_mid_v"] + params["v_width_v"] * math.atanh(share)
    return best, min(max(vfine, low), high)


def first_rise(time, values, level):
    """Time of the first upward crossing of level, by linear interpolation;
    a signal that starts above the level has no such crossing."""
    time = np.asarray(time, float)
    above = np.asarray(values, float) >= level
    if above[0]:
        raise ValueError("the signal starts above the level")
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        raise ValueError("the signal never rises through the level")
    index = rises[0]
    low, high = values[index], values[index + 1]
    return float(time[index] + (level - low) / (high - low) * (time[index + 1] - time[index]))


def last_fall(time, values, level, low, high):
    """Last time in (low, high) at which values fall through level, by
    linear interpolation."""
    inside = np.nonzero((time > low) & (time < high))[0]
    above = np.nonzero(values[inside] > level)[0]
    if above.size == 0 or above[-1] + 1 >= inside.size:
        raise ValueError("the signal does not fall through the level inside the interval")
    index = inside[above[-1]]
    share = (values[index] - level) / (values[index] - values[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def fit_servo(time, out, entered, done, vdd, t_enable):
    """Entry, window end and time constant of the start-up servo from one
    start, in us from EN rising, with OUT's level before and after the
    correction in V and the delay before the correction takes hold in us.

    Entry and window end are the first rises of the two given traces through
    VDD/2; the model bench gives OUT passing 0.5 V and the inverse of the
    window switch's gate. The start level is OUT's mean from 20 to 100 ns after
    entry, before the correction has built up. The held level is OUT's mean
    over the 100 ns that end 10 ns before DONE's crossing, since the window
    switches inject a few mV for some tens of ns as they open. The time
    constant is the time OUT's distance from the held level takes to fall
    from 1/e to 1/e^2 of the step, each read at its last crossing before the
    window ends. The circuit's hold capacitor has to reach the sink's or the
    source's threshold before OUT moves, which this leaves out; the delay
    is that wait."""
    time = np.asarray(time, float)
    out = np.asarray(out, float)
    t_entry = first_rise(time, entered, vdd / 2)
    t_done = first_rise(time, done, vdd / 2)
    t_held = t_done - 10e-9
    if not (t_enable < t_entry < t_held - 200e-9 and t_done < time[-1]):
        raise ValueError("entry and window end are not in order after EN rises")

    def mean(low, high):
        return float(np.mean(np.interp(np.linspace(low, high, 101), time, out)))

    out_start = mean(t_entry + 20e-9, t_entry + 100e-9)
    out_held = mean(t_held - 100e-9, t_held)
    step = out_start - out_held
    if abs(step) < 0.01:
        raise ValueError(f"OUT moves {1e3 * step:.1f} mV in the window, too little to fit a time constant")
    distance = (out - out_held) / step
    first = last_fall(time, distance, math.exp(-1), t_entry, t_held)
    second = last_fall(time, distance, math.exp(-2), t_entry, t_held)
    tau = second - first
    if not (0 < tau and first + 3 * tau < t_held):
        raise ValueError("OUT does not settle within the window")
    return {"servo_entry_us": 1e6 * (t_entry - t_enable), "servo_window_us": 1e6 * (t_done - t_enable),
            "servo_tau_us": 1e6 * tau, "delay_us": 1e6 * (first - tau - t_entry),
            "start_v": out_start, "held_v": out_held}


def write_params(path, params, corner):
    missing = [key for key in KEYS if key not in params]
    extra = [key for key in params if key not in KEYS]
    if missing or extra:
        raise ValueError(f"parameters missing {missing}, unknown {extra}")
    lines = [f"# hp_frontend_model parameters at {corner}",
             "# Generated by benches/model.py from transistor block runs; do not edit."]
    lines += [f"{key} {params[key]:.9g}" for key in KEYS]
    path.write_text("\n".join(lines) + "\n")


def read_params(path):
    """A parameter file as written above; every key once, nothing else."""
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or fields[0] not in KEYS or fields[0] in params:
            raise ValueError(f"{path}:{number}: not a parameter line: {line!r}")
        params[fields[0]] = float(fields[1])
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"{path}: missing {missing}")
    if any(value == 0 for value in params.values()):
        raise ValueError(f"{path}: a parameter is zero")
    return params
