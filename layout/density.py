import math

# DCCURRENTDENSITY AVERAGE of the kit's sg13g2_tech.lef, in mA per um of width on a metal and
# in mA per cut on a via
DENSITY = {"M1": 1.0, "M2": 2.0, "M3": 2.0, "M4": 2.0, "M5": 2.0, "TM1": 15.0,
           "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
MIN_WIDTH = {"M1": 0.16, "M2": 0.2, "M3": 0.2, "M4": 0.2, "M5": 0.2, "TM1": 1.64}
MARGIN = 1.2     # over the fast corner's currents
GRID = 0.01      # widths stay on twice the drawing grid, so centred boxes keep them whole


def rated(current):
    """Fast-corner current in mA with the margin added."""
    return _milliamps(current) * MARGIN


def width(metal, current):
    """Width in um that carries current mA on metal."""
    if metal not in MIN_WIDTH:
        raise ValueError(f"{metal!r} is not a metal of the table")
    steps = math.ceil(round(_milliamps(current) / DENSITY[metal] / GRID, 6))
    return round(max(MIN_WIDTH[metal], steps * GRID), 2)


def cut_count(cut, current):
    """Cuts of a via layer that carry current mA, one at least."""
    if cut not in DENSITY or cut in MIN_WIDTH:
        raise ValueError(f"{cut!r} is not a via of the table")
    return max(1, math.ceil(round(_milliamps(current) / DENSITY[cut], 6)))


def _milliamps(current):
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
        raise ValueError(f"current must be a number of mA, got {current!r}")
    if current < 0:
        raise ValueError(f"current must not be negative, got {current} mA")
    return float(current)
