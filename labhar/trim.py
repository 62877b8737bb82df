"""LDO trim: read the rail at mid code and choose the code that brings it nearest 1.2 V."""
import math
import re

TARGET_V = 1.2
MID_CODE = 8
CODES = 16
STEP_FRACTION = 0.005
RAIL_RANGE_V = (1.0, 1.4)

_FIGURE = re.compile(r"^\s*rail_v\s*=\s*(\S+)\s*$")


def read_rail(text):
    """Return the rail voltage printed as 'rail_v = number' in a simulator log."""
    values = []
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise ValueError(f"garbled rail figure: {line.strip()!r}") from None
    if len(values) != 1:
        raise ValueError(f"expected one 'rail_v = number' line, found {len(values)}")
    return values[0]


def trim_code(rail_v, target_v=TARGET_V, step_fraction=STEP_FRACTION):
    """Code for a rail of rail_v volts at mid code.

    Each code above mid raises the rail by step_fraction of itself. A rail outside
    RAIL_RANGE_V means the regulator is not regulating, so no code is returned.
    """
    if not isinstance(rail_v, (int, float)) or not math.isfinite(rail_v):
        raise ValueError(f"rail reading is not a number: {rail_v!r}")
    low, high = RAIL_RANGE_V
    if not low <= rail_v <= high:
        raise ValueError(f"rail of {rail_v:.4f} V is outside {low} to {high} V")
    steps = math.log(target_v / rail_v) / math.log1p(step_fraction)
    return min(CODES - 1, max(0, MID_CODE + round(steps)))


def code_bits(code):
    """TRIM3..TRIM0 of a code, most significant first."""
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"code out of range: {code!r}")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
