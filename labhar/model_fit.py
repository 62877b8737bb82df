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


def pump_level(points):
    """Pump at one VRECT from (VSTORE, Iout, Iin) points with the ring running.

    Iout = (Voc - VSTORE)/Rout and Iin = gain Iout + Iq. Returns Voc (V), Rout (ohm),
    gain and Iq (uA).
    """
    if len(points) < 2:
        raise ValueError("the pump needs two storage levels at each VRECT")
    vstore, iout, iin = (np.asarray(column, dtype=float) for column in zip(*points))
    intercept, slope = line_fit(vstore, iout * 1e-6)
    if slope >= 0:
        raise ValueError("the pump's output must fall as VSTORE rises")
    resistance = -1 / slope
    iq, gain = line_fit(iout, iin)
    if gain <= 0:
        raise ValueError("the pump's input current must rise with its output")
    return intercept * resistance, resistance, gain, iq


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
                 pump_table, pump_stopped, pump_off, enable, v_hold, supply):
    # The held runs already carry the shunt's draw below its knee.
    knee, r_clamp = clamp(volts, shunt)
    vth, rth = thevenin(rect_levels, rect_currents)
    if crect_pf <= 0:
        raise ValueError("the rectifier's output capacitance must be positive")

    levels, voc, rout, gain, iq = [], [], [], [], []
    for vrect, points in sorted(pump_table):
        fit = pump_level(points)
        levels.append(vrect)
        voc.append(fit[0])
        rout.append(fit[1] / 1e3)
        gain.append(fit[2])
        iq.append(fit[3])
    ring_min = ring_minimum(levels, pump_stopped)

    v_stop, v_start = enable["v_stop"], enable["v_start"]
    if not 0 < v_stop < v_start:
        raise ValueError("the enable must start above the level where it stops")
    if not supply["v_fall"] < supply["v_rise"]:
        raise ValueError("the reset must release above the level where it asserts")
    if pump_off["iout_ua"] > 0:
        raise ValueError("the stopped pump cannot charge the storage node")

    scalars = {
        "RECT_VTH_V": vth,
        "RECT_RTH_KOHM": rth / 1e3,
        "RECT_C_PF": crect_pf,
        "LIMIT_KNEE_V": knee,
        "LIMIT_R_KOHM": r_clamp / 1e3,
        "PUMP_OFF_G_US": -pump_off["iout_ua"] / v_hold,
        "PUMP_OFF_IN_UA": pump_off["iin_ua"],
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
        "pump_voc_v": voc,
        "pump_rout_kohm": rout,
        "pump_gain": gain,
        "pump_iq_ua": iq,
        "side_vstore_v": supply["side_levels"],
        "side_ua": supply["side_ua"],
    }
    return ChainParams(scalars, tables)


def params_include(params):
    lines = ["// generated by benches/model.py from block runs at this corner"]
    for name, value in params.scalars.items():
        lines.append(f"localparam real {name} = {value:.9g};")
    sizes = {len(values) for name, values in params.tables.items() if name.startswith("pump")}
    if len(sizes) != 1:
        raise ValueError("the pump tables must have one length")
    lines.append(f"localparam int PUMP_LEVELS = {sizes.pop()};")
    lines.append(f"localparam int SIDE_LEVELS = {len(params.tables['side_ua'])};")
    for name, values in params.tables.items():
        lines.append(f"function automatic real {name}(input int k);")
        lines.append("  case (k)")
        for k, value in enumerate(values):
            lines.append(f"    {k}: {name} = {value:.9g};")
        lines.append(f"    default: {name} = 0.0;")
        lines.append("  endcase")
        lines.append("endfunction")
    return "\n".join(lines) + "\n"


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
