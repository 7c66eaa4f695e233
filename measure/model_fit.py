# ----------------------------------------------------------------------------
# model_fit.py    Channel model parameters from block waveforms
# ----------------------------------------------------------------------------

import math

from measure.waveform import MeasureError, edges, segment_crossing

STEP         = 2e-12
L_COIL       = 5e-9
CODE_STEP    = 30e-12
PULSE_WINDOW = 6e-9
LOBE_WINDOW  = 8e-9

COLUMNS = ["data_in", "coil", "e_node", "mid", "fire_h_n", "fire_l_n", "blank_h", "blank_l", "data_out",
           "supply", "ramp_e", "ramp_mid", "ramp_fire_h_n", "ramp_fire_l_n"]

PULSE_NAMES = ("TX_T_LATENCY", "TX_T_A", "TX_T_B01", "TX_V_DRIVE", "TX_R_LOOP", "TX_R_FW")

NAMES = ["TX_T_LATENCY", "TX_T_A", "TX_T_B01", "TX_T_B_STEP", "TX_V_DRIVE", "TX_R_LOOP", "TX_R_FW",
         "TX_L_COIL", "COUPLING", "FE_GAIN", "FE_TAU_HP", "FE_TAU_LP", "FE_V_MID", "RX_V_T_H", "RX_V_T_L",
         "RX_T_D_H", "RX_T_D_L", "RX_W_B_H", "RX_W_B_L", "RX_T_OUT_H", "RX_T_OUT_L"]

FIXED_NAMES = ("TX_T_B_STEP", "TX_L_COIL", "COUPLING")


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def resample(time, values, start, count, step=STEP):
    """Values at start + n * step, linearly interpolated."""
    if start < time[0] or start + (count - 1) * step > time[-1]:
        raise MeasureError(f"the waveform does not cover {start:.4g} s to {start + (count - 1) * step:.4g} s")
    result, index = [], 1
    for number in range(count):
        moment = start + number * step
        while time[index] < moment:
            index += 1
        share = (moment - time[index - 1]) / (time[index] - time[index - 1])
        result.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return result


def crossing(time, values, level, start, rising):
    """First time after start at which values pass level in the given sense."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return segment_crossing(time, values, index, level)
    sense = "rises above" if rising else "falls below"
    raise MeasureError(f"nothing {sense} {level:.4g} after {start:.4g} s")


def value_at(time, values, moment):
    return resample(time, values, moment, 1)[0]


def isolated_edges(time, data_in, swing):
    """Times of the first rising and the first falling IN edge."""
    _, found = edges(time, data_in, swing)
    rising = next((edge.time for edge in found if edge.rising), None)
    falling = next((edge.time for edge in found if not edge.rising), None)
    if rising is None or falling is None:
        raise MeasureError("IN has no rising and falling edge to fit")
    return rising, falling


# ----------------------------------------------------------------------------
# Model equations, stepped as in the SystemVerilog model
# ----------------------------------------------------------------------------

def coil_current(values, sense, count, step=STEP, inductance=L_COIL):
    """Coil current of one pulse whose IN edge is at zero time, sampled every step.

    A step that holds a phase edge is split there, so the current moves
    smoothly with the phase times and the minimiser sees no staircase.
    """
    latency, drive, reverse, voltage, loop, freewheel = values
    edges = [latency, latency + drive, latency + drive + reverse]
    phases = [(0.0, freewheel), (sense * voltage / loop, loop), (-sense * voltage / loop, loop), (0.0, freewheel)]
    current, result = 0.0, [0.0]
    for number in range(1, count):
        begin, end = (number - 1) * step, number * step
        cuts = [begin] + [edge for edge in edges if begin < edge < end] + [end]
        for early, late in zip(cuts, cuts[1:]):
            target, resistance = phases[sum(edge <= early for edge in edges)]
            current = target + (current - target) * math.exp(-(late - early) * resistance / inductance)
        result.append(current)
    return result


def frontend(current, tau_high, tau_low, coupling, step=STEP, inductance=L_COIL):
    """E - V_mid at unit gain for a coil current sampled every step."""
    alpha_low = 1.0 - math.exp(-step / tau_low)
    alpha_high = 1.0 - math.exp(-step / tau_high)
    last = low = base = 0.0
    result = []
    for value in current:
        emf = coupling * inductance * (value - last) / step
        last = value
        low += alpha_low * (emf - low)
        base += alpha_high * (low - base)
        result.append(low - base)
    return result


# ----------------------------------------------------------------------------
# Minimiser
# ----------------------------------------------------------------------------

def minimise(cost, start, scales, iterations=600, tolerance=1e-8):
    """Nelder-Mead simplex search from start, with initial steps of scales."""
    simplex = [list(start)]
    for axis, scale in enumerate(scales):
        point = list(start)
        point[axis] += scale
        simplex.append(point)
    scores = [cost(point) for point in simplex]

    for _ in range(iterations):
        order = sorted(range(len(simplex)), key=scores.__getitem__)
        simplex = [simplex[index] for index in order]
        scores = [scores[index] for index in order]
        if abs(scores[-1] - scores[0]) <= tolerance * (abs(scores[0]) + tolerance):
            break

        centre = [sum(column) / (len(simplex) - 1) for column in zip(*simplex[:-1])]
        worst = simplex[-1]

        def toward(weight):
            return [middle + weight * (middle - far) for middle, far in zip(centre, worst)]

        reflected = toward(1.0)
        score = cost(reflected)
        if score < scores[0]:
            expanded = toward(2.0)
            expanded_score = cost(expanded)
            simplex[-1], scores[-1] = (expanded, expanded_score) if expanded_score < score else (reflected, score)
        elif score < scores[-2]:
            simplex[-1], scores[-1] = reflected, score
        else:
            contracted = toward(-0.5)
            contracted_score = cost(contracted)
            if contracted_score < scores[-1]:
                simplex[-1], scores[-1] = contracted, contracted_score
            else:
                best = simplex[0]
                simplex = [best] + [[b + 0.5 * (p - b) for b, p in zip(best, point)] for point in simplex[1:]]
                scores = [scores[0]] + [cost(point) for point in simplex[1:]]

    best = min(range(len(simplex)), key=scores.__getitem__)
    return simplex[best], scores[best]


# ----------------------------------------------------------------------------
# Transmitter
# ----------------------------------------------------------------------------

def fit_transmitter(time, coil, edge_times, supply, step=STEP):
    """TX_* values that fit the coil current of a rising and a falling edge, and the fit's rms error in A."""
    count = int(PULSE_WINDOW / step)
    measured = [resample(time, coil, moment, count, step) for moment in edge_times]
    senses = [1.0, -1.0]

    peak = max(abs(value) for trace in measured for value in trace)
    if peak < 1e-3:
        raise MeasureError(f"the coil current peaks at {peak * 1e3:.3g} mA")
    for trace, sense in zip(measured, senses):
        if max(sense * value for value in trace) < 0.5 * peak:
            raise MeasureError("a pulse of the coil current has the wrong sign for its edge")

    onset = min(index for index, value in enumerate(measured[0]) if abs(value) > 0.05 * peak) * step
    summit = max(range(count), key=lambda index: abs(measured[0][index])) * step
    start = [max(onset - 0.05e-9, 0.0), max(summit - onset, 0.2e-9), 0.2e-9, supply, 15.0, 45.0]
    scales = [0.1e-9, 0.1e-9, 0.05e-9, 0.3, 3.0, 10.0]

    def cost(point):
        values = [point[axis] * 1e-9 if axis < 3 else point[axis] for axis in range(6)]
        if min(values) <= 0:
            return 1e9
        total = 0.0
        for trace, sense in zip(measured, senses):
            model = coil_current(values, sense, count, step)
            total += sum((a - b) ** 2 for a, b in zip(model, trace))
        return total

    # The tail after the reverse phase leaves shallow minima far from the
    # circuit (a freewheel of hundreds of ohms), so the simplex starts from
    # two reverse times and two freewheel resistances and the best fit wins.
    scaled_scales = [value * 1e9 if axis < 3 else value for axis, value in enumerate(scales)]
    best, score = None, math.inf
    for reverse in (0.2e-9, 0.4e-9):
        for freewheel in (15.0, 45.0):
            point = start[:2] + [reverse] + start[3:5] + [freewheel]
            scaled = [value * 1e9 if axis < 3 else value for axis, value in enumerate(point)]
            found, found_score = minimise(cost, scaled, scaled_scales)
            found, found_score = minimise(cost, found, scaled_scales)
            if found_score < score:
                best, score = found, found_score
    values = [best[axis] * 1e-9 if axis < 3 else best[axis] for axis in range(6)]
    rms = math.sqrt(score / (2 * count))
    return dict(zip(PULSE_NAMES, values)), rms


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

def fit_frontend(time, e, mid, edge_times, currents, coupling, step=STEP):
    """FE_GAIN, FE_TAU_HP and FE_TAU_LP that map the given coil currents onto E - V_mid.

    currents holds one list per edge, sampled every step from the edge on.
    """
    count = min(len(trace) for trace in currents)
    measured = []
    for moment, trace in zip(edge_times, currents):
        node = resample(time, e, moment, count, step)
        bias = resample(time, mid, moment, count, step)
        measured.append([a - b for a, b in zip(node, bias)])
    if max(abs(value) for trace in measured for value in trace) < 1e-3:
        raise MeasureError("E does not move from V_mid")

    def shape(point):
        high, low = math.exp(point[0]) * 1e-9, math.exp(point[1]) * 1e-9
        return [frontend(trace[:count], high, low, coupling, step) for trace in currents]

    def gain_of(model):
        upper = sum(a * b for m, y in zip(model, measured) for a, b in zip(m, y))
        lower = sum(a * a for m in model for a in m)
        return upper / lower if lower > 0 else 0.0

    def cost(point):
        if not -4.0 < point[1] < 1.0 or not -2.0 < point[0] < 5.0:
            return 1e9
        model = shape(point)
        gain = gain_of(model)
        return sum((gain * a - b) ** 2 for m, y in zip(model, measured) for a, b in zip(m, y))

    best, score = minimise(cost, [math.log(5.0), math.log(0.1)], [0.5, 0.5], iterations=300)
    gain = gain_of(shape(best))
    rms = math.sqrt(score / (len(measured) * count))
    return {"FE_GAIN": gain, "FE_TAU_HP": math.exp(best[0]) * 1e-9, "FE_TAU_LP": math.exp(best[1]) * 1e-9}, rms


# ----------------------------------------------------------------------------
# Receiver timing
# ----------------------------------------------------------------------------

def schmitt_threshold(time, e, mid, fire_n, supply, start, high, delay=0.0):
    """Threshold of one Schmitt on a slow ramp of E: E - V_mid at the firing less the firing delay."""
    fired = crossing(time, fire_n, supply / 2, start, rising=False)
    moment = fired - delay
    offset = value_at(time, e, moment) - value_at(time, mid, moment)
    threshold = offset if high else -offset
    if threshold <= 0:
        raise MeasureError(f"the Schmitt fired at {offset * 1e3:.3g} mV from V_mid, on the wrong side")
    return threshold


def firing_delay(time, e, mid, fire_n, supply, edge_time, threshold, high):
    """E crossing V_mid +/- threshold after an edge to the Schmitt output at half the supply."""
    offset = [a - b for a, b in zip(e, mid)]
    level = threshold if high else -threshold
    crossed = crossing(time, offset, level, edge_time, rising=high)
    fired = crossing(time, fire_n, supply / 2, edge_time, rising=False)
    if fired < crossed:
        raise MeasureError("the Schmitt fired before E crossed its threshold")
    return fired - crossed


def model_firing_delay(time, fire_n, supply, edge_time, current, front, coupling, threshold, sense, step=STEP):
    """The model's E crossing V_mid +/- threshold after an edge to the Schmitt output at half the supply.

    current is the model's coil current sampled every step from the edge on.
    """
    shape = frontend(current, front["FE_TAU_HP"], front["FE_TAU_LP"], coupling, step)
    index = next((index for index, value in enumerate(shape) if sense * front["FE_GAIN"] * value > threshold), None)
    if index is None:
        raise MeasureError("the model's E never crosses the Schmitt threshold")
    delay = crossing(time, fire_n, supply / 2, edge_time, rising=False) - (edge_time + index * step)
    if delay <= 0:
        raise MeasureError("the Schmitt fired before the model's E crossed its threshold")
    return delay


def blanking_width(time, fire_n, blank, supply, start):
    """Schmitt output at half the supply to the end of the blanking pulse that it starts."""
    fired = crossing(time, fire_n, supply / 2, start, rising=False)
    begin = crossing(time, blank, supply / 2, fired, rising=True)
    return crossing(time, blank, supply / 2, begin, rising=False) - fired


def latch_delay(time, fire_n, out, supply, edge_time, rising):
    """Schmitt output at half the supply to OUT at half the supply."""
    fired = crossing(time, fire_n, supply / 2, edge_time, rising=False)
    return crossing(time, out, supply / 2, fired, rising=rising) - fired


# ----------------------------------------------------------------------------
# Whole fit
# ----------------------------------------------------------------------------

def fit(table, time, supply, supply_tx, coupling, ramp_start=(240e-9, 270e-9)):
    """Every model parameter from the block waveforms, with the rms errors of the two fits."""
    rising, falling = isolated_edges(time, table["data_in"], supply_tx)
    tx, current_rms = fit_transmitter(time, table["coil"], [rising, falling], supply_tx)

    count = int(LOBE_WINDOW / STEP)
    pulse = [tx[name] for name in PULSE_NAMES]
    currents = [coil_current(pulse, sense, count) for sense in (1.0, -1.0)]
    front, e_rms = fit_frontend(time, table["e_node"], table["mid"], [rising, falling], currents, coupling)

    e, mid = table["e_node"], table["mid"]
    ramp = table["ramp_e"], table["ramp_mid"]
    v_t_h = schmitt_threshold(time, *ramp, table["ramp_fire_h_n"], supply, ramp_start[0], high=True)
    v_t_l = schmitt_threshold(time, *ramp, table["ramp_fire_l_n"], supply, ramp_start[1], high=False)
    t_d_h = firing_delay(time, e, mid, table["fire_h_n"], supply, rising, v_t_h, high=True)
    t_d_l = firing_delay(time, e, mid, table["fire_l_n"], supply, falling, v_t_l, high=False)

    # The ramp moves E by about 16 mV/ns, so the threshold is taken once more
    # at the firing less the firing delay.
    v_t_h = schmitt_threshold(time, *ramp, table["ramp_fire_h_n"], supply, ramp_start[0], high=True, delay=t_d_h)
    v_t_l = schmitt_threshold(time, *ramp, table["ramp_fire_l_n"], supply, ramp_start[1], high=False, delay=t_d_l)

    # The firing delay is counted from the crossing of the model's own E, so
    # the model fires when the transistors do although its lobe differs a little.
    t_d_h = model_firing_delay(time, table["fire_h_n"], supply, rising, currents[0], front, coupling, v_t_h, 1.0)
    t_d_l = model_firing_delay(time, table["fire_l_n"], supply, falling, currents[1], front, coupling, v_t_l, -1.0)

    values = dict(tx)
    values.update({"TX_T_B_STEP": CODE_STEP, "TX_L_COIL": L_COIL, "COUPLING": coupling})
    values.update(front)
    values["FE_V_MID"] = value_at(time, mid, rising)
    values.update({
        "RX_V_T_H": v_t_h,
        "RX_V_T_L": v_t_l,
        "RX_T_D_H": t_d_h,
        "RX_T_D_L": t_d_l,
        "RX_W_B_H": blanking_width(time, table["fire_h_n"], table["blank_h"], supply, rising),
        "RX_W_B_L": blanking_width(time, table["fire_l_n"], table["blank_l"], supply, falling),
        "RX_T_OUT_H": latch_delay(time, table["fire_h_n"], table["data_out"], supply, rising, rising=True),
        "RX_T_OUT_L": latch_delay(time, table["fire_l_n"], table["data_out"], supply, falling, rising=False),
    })
    return {name: values[name] for name in NAMES}, {"current_rms": current_rms, "e_rms": e_rms}


def peak_current(values):
    pulse = [values[name] for name in PULSE_NAMES]
    return max(coil_current(pulse, 1.0, int(PULSE_WINDOW / STEP)))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def parameter_file(values, corner):
    """The SystemVerilog parameter file of one corner."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    rule = "// " + "-" * 76
    lines = [rule, f"// {corner}.svh    Channel model parameters, {corner} corner", rule,
             f"// Generated by bench/model.py with measure/model_fit.py from block runs at",
             f"// {corner}, do not edit. TX_T_B_STEP is the planned 30 ps, because a run at",
             "// code 01 alone does not show it. Seconds, volts, ohms, henries.", ""]
    width = max(map(len, NAMES))
    lines += [f"localparam real {name.ljust(width)} = {values[name]:.6g};" for name in NAMES]
    return "\n".join(lines) + "\n"


def read_parameter_file(text):
    """Every parameter of a parameter file, by name."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("localparam real "):
            continue
        words = line[len("localparam real "):].rstrip(";").split("=")
        try:
            name, value = words[0].strip(), float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"line {number} is not a parameter: {line.strip()}") from None
        if len(words) != 2 or not line.rstrip().endswith(";") or name in values:
            raise MeasureError(f"line {number} is not a parameter: {line.strip()}")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return values


def largest_change(fresh, committed):
    """The fitted parameter that differs most between two fits, and its change in percent."""
    worst, change = None, -1.0
    for name in NAMES:
        if name in FIXED_NAMES:
            continue
        if committed[name] == 0:
            raise MeasureError(f"committed {name} is zero")
        relative = 100 * abs(fresh[name] - committed[name]) / abs(committed[name])
        if relative > change:
            worst, change = name, relative
    return worst, change
