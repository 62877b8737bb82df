"""Block figures for the chain model: log reading, fits and the model's parameter include."""
import math
import re
from dataclasses import dataclass, field

import numpy as np

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# limiter clamp, between these shunt currents (uA)
CLAMP_LOW_UA = 25.0
CLAMP_HIGH_UA = 500.0


def read_figures(text, names):
    """Figures printed as 'name = number', each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"garbled figure: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a number: {match.group(2)}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("missing from the log: " + ", ".join(missing))
    return found


def deck_copy(text, params, substitutions):
    """A run's copy of a plain deck: each named .param line gets its value and each $NAME its path."""
    lines = text.splitlines()
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=")
        found = [k for k, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise ValueError(f"the deck holds {len(found)} .param lines for {name}, expected one")
        lines[found[0]] = f".param {name}={value:.6g}"
    copy = "\n".join(lines) + "\n"
    for name in sorted(substitutions, key=len, reverse=True):
        copy = copy.replace(f"${name}", str(substitutions[name]))
    left = re.findall(r"\$[A-Z_]{2,}", copy)
    if left:
        raise ValueError("the deck names paths that were not given: " + ", ".join(sorted(set(left))))
    return copy


def read_columns(path, vectors):
    """Vectors of an ngspice wrdata file, which pairs each with its own scale column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise ValueError(f"cannot read {path}: {failure}") from None
    if data.shape[1] != 2 * vectors or data.shape[0] < 2:
        raise ValueError(f"{path} holds {data.shape[1]} columns, expected {2 * vectors}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values that are not numbers")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(vectors)]


def limiter_curve(path, crect_pf, start_us):
    """Shunt current (uA) against VRECT from a rising ramp that starts at start_us,
    less the displacement current of the rectifier's output capacitance."""
    time, (vrect, current_ua) = read_columns(path, 2)
    ramp = time >= start_us * 1e-6
    time, vrect, current_ua = time[ramp], vrect[ramp], current_ua[ramp]
    if time.size < 3:
        raise ValueError("the limiter ramp holds too few samples")
    slope = np.gradient(vrect, time)
    shunt = current_ua - crect_pf * 1e-12 * slope * 1e6
    highest = np.maximum.accumulate(np.concatenate(([-np.inf], vrect[:-1])))
    rising = vrect > highest
    return vrect[rising], shunt[rising]


def line_fit(x, y):
    """Intercept and slope through two or more points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or np.ptp(x) == 0:
        raise ValueError("need two or more distinct points, each with its value")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("points must be numbers")
    slope, intercept = np.polyfit(x, y, 1)
    return intercept, slope


def thevenin(levels, currents_ua):
    """Source voltage (V) and resistance (ohm) from I = (Vth - V)/Rth."""
    intercept, slope = line_fit(levels, np.asarray(currents_ua, dtype=float) * 1e-6)
    if slope >= 0:
        raise ValueError("the rectifier current must fall as VRECT rises")
    resistance = -1 / slope
    return intercept * resistance, resistance


def crossing(x, y, level):
    """First x where y rises through level, by linear interpolation."""
    for k in range(len(x) - 1):
        if y[k] < level <= y[k + 1]:
            return x[k] + (level - y[k]) / (y[k + 1] - y[k]) * (x[k + 1] - x[k])
    raise ValueError(f"the curve never rises through {level:g}")


def clamp(volts, shunt_ua):
    """Limiter as a resistive clamp above its knee: returns the knee (V) and the resistance (ohm)."""
    volts = np.asarray(volts, dtype=float)
    shunt_ua = np.asarray(shunt_ua, dtype=float)
    if volts.size < 3 or volts.shape != shunt_ua.shape or np.any(np.diff(volts) <= 0):
        raise ValueError("the limiter sweep must rise in VRECT")
    v_low = crossing(volts, shunt_ua, CLAMP_LOW_UA)
    v_high = crossing(volts, shunt_ua, CLAMP_HIGH_UA)
    resistance = (v_high - v_low) / ((CLAMP_HIGH_UA - CLAMP_LOW_UA) * 1e-6)
    return v_low - CLAMP_LOW_UA * 1e-6 * resistance, resistance


def pump_grid(points):
    """Pump table from (VRECT, ratio, Iout, Iin) points with the ring running, where each
    level is run at VSTORE = ratio x VRECT. Every level must hold the same ratios, and the
    output must fall as VSTORE rises. Returns the levels, the ratios and the Iout and Iin
    tables (uA), one row a level."""
    if not points:
        raise ValueError("the pump table is empty")
    rows = {}
    for vrect, ratio, iout, iin in points:
        values = (vrect, ratio, iout, iin)
        if not all(math.isfinite(value) for value in values):
            raise ValueError("pump points must be numbers")
        row = rows.setdefault(vrect, {})
        if ratio in row:
            raise ValueError(f"the pump point at {vrect} V, ratio {ratio} is given twice")
        row[ratio] = (iout, iin)
    levels = sorted(rows)
    ratios = sorted(rows[levels[0]])
    if len(levels) < 2 or len(ratios) < 2:
        raise ValueError("the pump table needs two or more levels and two or more ratios")
    iout_table, iin_table = [], []
    for level in levels:
        if sorted(rows[level]) != ratios:
            raise ValueError(f"the pump level at {level} V lacks ratios that the others hold")
        iout = [rows[level][ratio][0] for ratio in ratios]
        iin = [rows[level][ratio][1] for ratio in ratios]
        # A near-idle level can wobble by a little settling error, so a rise of 1%
        # of its largest output is let through.
        tolerance = 0.01 * max(abs(value) for value in iout)
        if any(later > earlier + tolerance for earlier, later in zip(iout, iout[1:])):
            raise ValueError(f"the pump's output rises with VSTORE at {level} V")
        if any(value <= 0 for value in iin):
            raise ValueError(f"the pump draws no current from VRECT at {level} V")
        iout_table.append(iout)
        iin_table.append(iin)
    return levels, ratios, iout_table, iin_table


def crossings(time, signal, threshold):
    """Times where signal crosses threshold (both arrays of the same length), rising and falling."""
    above = signal > threshold
    margin = signal - threshold
    rises, falls = [], []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        share = margin[k] / (margin[k] - margin[k + 1])
        moment = float(time[k] + share * (time[k + 1] - time[k]))
        (rises if above[k + 1] else falls).append(moment)
    return rises, falls


def burst_window(time, enable, vrect, start, stop):
    """Averaging window over whole burst periods of the ring's enable within [start, stop].

    The enable is high above half of VRECT. Where it falls within the span, the window runs
    from its first rising edge to its last one there. Where it never falls, the ring runs
    (or rests) throughout, and the window is the whole span. Returns the window's ends,
    the number of bursts that start in it and the ring's duty over it."""
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    vrect = np.asarray(vrect, dtype=float)
    if not (time.shape == enable.shape == vrect.shape) or time.size < 3:
        raise ValueError("the enable, VRECT and time must be equal arrays of three or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(enable)) and np.all(np.isfinite(vrect))):
        raise ValueError("the waveform holds values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the waveform's time must rise")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the span lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    rises, falls = crossings(time[inside], enable[inside], 0.5 * vrect[inside])
    if falls:
        if len(rises) < 2:
            raise ValueError("the enable falls in the span, but rises fewer than twice")
        first, last = rises[0], rises[-1]
        bursts = len(rises) - 1
        running = True
    else:
        first, last = float(start), float(stop)
        bursts = 0
        running = bool(np.interp(start, time, enable) > 0.5 * np.interp(start, time, vrect))

    # high time from the edges themselves
    edges = sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls])
    high, since = 0.0, first
    for moment, rise in edges:
        if not first < moment <= last:
            continue
        if running:
            high += moment - since
        running, since = rise, moment
    if running:
        high += last - since
    return {"start": first, "stop": last, "bursts": bursts, "duty": high / (last - first)}


def window_average(time, values, start, stop):
    """Mean of a sampled signal from start to stop, by the trapezoid rule on the samples
    with both ends interpolated."""
    inside = (time > start) & (time < stop)
    scale = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, scale) / (stop - start))


def window_mean(scale, values, centre, half_width):
    inside = np.abs(scale - centre) <= half_width
    if not np.any(inside):
        raise ValueError(f"no samples within {half_width} of {centre}")
    return float(np.mean(values[inside]))


def supply_figures(path, plateau, levels):
    """Rail, LDO quiescent current, dropout, bias and reset comparator currents and thresholds
    from a storage ramp that rests on a plateau (times in s), rises to its top and falls."""
    time, (vstore, vrail, nrst, i_bias, i_ldo, i_por, i_load) = read_columns(path, 7)
    top = int(np.argmax(vstore))
    rising = np.arange(len(time)) <= top
    falling = ~rising
    rest = (time >= plateau[0]) & (time <= plateau[1])
    if not np.any(rest) or time[top] <= plateau[1]:
        raise ValueError("the plateau must lie within the rising ramp")
    if np.ptp(vstore[rest]) > 1e-3:
        raise ValueError("the storage node moves on the plateau")

    rail = float(np.mean(vrail[rest]))
    iq_ldo = float(np.mean(i_ldo[rest] - i_load[rest])) * 1e6
    i_side = (i_bias + i_por) * 1e6
    side = [window_mean(vstore[rising], i_side[rising], level, 0.05) for level in levels]

    # dropout where the rail first comes within 2% of its plateau level
    up = np.flatnonzero(rising & (vrail >= 0.98 * rail))
    if up.size == 0:
        raise ValueError("the rail never reaches 98% of its level")
    dropout = float(vstore[up[0]] - vrail[up[0]])

    # NRST through half the rail, only once the rail is up
    released = (nrst > 0.5 * vrail) & (vrail > 0.6)
    rise = np.flatnonzero(rising & released)
    fall = np.flatnonzero(falling & ~released)
    if rise.size == 0 or fall.size == 0:
        raise ValueError("NRST did not switch both ways on the ramp")
    return {
        "rail_v": rail,
        "ldo_iq_ua": iq_ldo,
        "dropout_v": dropout,
        "side_levels": list(levels),
        "side_ua": side,
        "v_rise": float(vstore[rise[0]]),
        "v_fall": float(vstore[fall[0]]),
    }


@dataclass
class ChainParams:
    scalars: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)


def ring_minimum(running, stopped):
    """Lowest VRECT level at which the ring ran, checking that it ran at every level above."""
    if len(running) < 2:
        raise ValueError("the ring must run at two or more VRECT levels")
    lowest = min(running)
    if any(level > lowest for level in stopped):
        raise ValueError("the ring stopped at a VRECT level above one where it ran")
    return lowest


def chain_params(rect_levels, rect_currents, volts, shunt, crect_pf,
                 pump_points, pump_stopped, pump_off, enable, v_hold, supply):
    # The held runs already carry the shunt's draw below its knee.
    knee, r_clamp = clamp(volts, shunt)
    vth, rth = thevenin(rect_levels, rect_currents)
    if crect_pf <= 0:
        raise ValueError("the rectifier's output capacitance must be positive")

    levels, ratios, iout, iin = pump_grid(pump_points)
    ring_min = ring_minimum(levels, pump_stopped)

    v_stop, v_start = enable["v_stop"], enable["v_start"]
    if not 0 < v_stop < v_start:
        raise ValueError("the enable must start above the level where it stops")
    if not supply["v_fall"] < supply["v_rise"]:
        raise ValueError("the reset must release above the level where it asserts")
    if pump_off["iout_ua"] > 0:
        raise ValueError("the stopped pump cannot charge the storage node")
    if pump_off["divider_us"] <= 0:
        raise ValueError("the enable's storage divider must draw from the storage node")

    scalars = {
        "RECT_VTH_V": vth,
        "RECT_RTH_KOHM": rth / 1e3,
        "RECT_C_PF": crect_pf,
        "LIMIT_KNEE_V": knee,
        "LIMIT_R_KOHM": r_clamp / 1e3,
        "PUMP_OFF_G_US": -pump_off["iout_ua"] / v_hold,
        "PUMP_OFF_IN_UA": pump_off["iin_ua"],
        "DIVIDER_G_US": pump_off["divider_us"],
        "RING_MIN_V": ring_min,
        "RING_STOP_RATIO": v_stop / v_hold,
        "RING_START_RATIO": v_start / v_hold,
        "RESET_RISE_V": supply["v_rise"],
        "RESET_FALL_V": supply["v_fall"],
        "RAIL_MID_V": supply["rail_v"],
        "LDO_DROPOUT_V": supply["dropout_v"],
        "LDO_IQ_UA": supply["ldo_iq_ua"],
    }
    tables = {
        "pump_vrect_v": levels,
        "pump_ratio": ratios,
        "pump_iout_ua": [value for row in iout for value in row],
        "pump_iin_ua": [value for row in iin for value in row],
        "side_vstore_v": supply["side_levels"],
        "side_ua": supply["side_ua"],
    }
    return ChainParams(scalars, tables)


def params_include(params):
    lines = ["// generated by benches/model.py from block runs at this corner"]
    for name, value in params.scalars.items():
        lines.append(f"localparam real {name} = {value:.9g};")
    tables = params.tables
    levels, ratios = len(tables["pump_vrect_v"]), len(tables["pump_ratio"])
    for name in ("pump_iout_ua", "pump_iin_ua"):
        if len(tables[name]) != levels * ratios:
            raise ValueError(f"{name} must hold one figure for each level and ratio")
    if len(tables["side_ua"]) != len(tables["side_vstore_v"]):
        raise ValueError("the side currents must have one figure for each storage level")
    lines.append(f"localparam int PUMP_LEVELS = {levels};")
    lines.append(f"localparam int PUMP_RATIOS = {ratios};")
    lines.append(f"localparam int SIDE_LEVELS = {len(tables['side_ua'])};")
    for name, values in tables.items():
        lines.append(f"function automatic real {name}(input int k);")
        lines.append("  case (k)")
        for k, value in enumerate(values):
            lines.append(f"    {k}: {name} = {value:.9g};")
        lines.append(f"    default: {name} = 0.0;")
        lines.append("  endcase")
        lines.append("endfunction")
    return "\n".join(lines) + "\n"


def reference_figures(path, start, stop):
    """Transistor reference over whole burst periods in [start, stop] (s) from its wrdata file,
    with VRECT, the enable, CLK, VRAIL, NRST and the hold current (A, positive into the source).
    A run whose NRST sits between 20% and 80% of the rail, or whose rail drifts by more than
    3 mV over the window, is void."""
    time, (vrect, enable, _, vrail, nrst, hold) = read_columns(path, 6)
    window = burst_window(time, enable, vrect, start, stop)
    first, last = window["start"], window["stop"]
    rail = float(np.interp(last, time, vrail))
    drift_mv = 1e3 * (rail - float(np.interp(first, time, vrail)))
    nrst_mean = window_average(time, nrst, first, last)
    if 0.2 * rail < nrst_mean < 0.8 * rail:
        raise ValueError("NRST sits between 20% and 80% of the rail, so the run is void")
    if abs(drift_mv) > 3:
        raise ValueError(f"the rail drifts by {drift_mv:.2f} mV over the window, so it is not settled")
    return {
        "i_store_ua": 1e6 * window_average(time, hold, first, last),
        "vrect_v": window_average(time, vrect, first, last),
        "rail_v": rail,
        "nrst_v": nrst_mean,
        "bursts": window["bursts"],
        "duty": window["duty"],
        "window_us": 1e6 * (last - first),
    }


def read_charge(text):
    """The model's charge-up: release time (None if the reset never released), whether the
    node then passed the store level with the MCU running, the last level and the run length."""
    figures = read_figures(text, ["released", "held", "vstore_v", "t_end_us"])
    for name in ("released", "held"):
        if figures[name] not in (0.0, 1.0):
            raise ValueError(f"{name} must be 0 or 1, not {figures[name]}")
    if figures["held"] and not figures["released"]:
        raise ValueError("the node cannot hold a release that never came")
    release = None
    if figures["released"]:
        release = read_figures(text, ["t_release_us"])["t_release_us"]
        if not 0 < release <= figures["t_end_us"]:
            raise ValueError("the release time lies outside the run")
    return {"t_release_us": release, "held": bool(figures["held"]),
            "vstore_v": figures["vstore_v"], "t_end_us": figures["t_end_us"]}


def read_trace(path):
    """The model's charge-up trace: time (us), VSTORE, NRST, VRAIL and VRECT columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise ValueError(f"cannot read {path}: {failure}") from None
    if data.shape[1] != 5 or data.shape[0] < 2:
        raise ValueError(f"{path} must hold five columns and two or more rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise ValueError(f"the times in {path} must rise")
    names = ("time_us", "vstore_v", "nrst_v", "vrail_v", "vrect_v")
    return {name: data[:, k] for k, name in enumerate(names)}


def error_pct(model, reference):
    """Model error against the transistors, in percent of the transistors' figure."""
    if not (math.isfinite(model) and math.isfinite(reference)):
        raise ValueError("both figures must be numbers")
    if reference == 0:
        raise ValueError("the reference is zero, so no relative error exists")
    return 100 * abs(model - reference) / abs(reference)
