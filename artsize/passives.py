import math
from dataclasses import dataclass
from numbers import Real

from artsize.cli import InputError

KINDS = ("res_high_po", "res_xhigh_po")
GRID = 0.01


class PassiveError(InputError, ValueError):
    pass


@dataclass(frozen=True)
class Sheets:
    high: float
    xhigh: float
    head: float


@dataclass(frozen=True)
class Mim:
    area: float
    dw: float


# Corner values from continuous/parameters_res_*.spice and parameters_cap_*.spice, corner_factor = 1.
SHEETS = {
    "nominal": Sheets(325.0, 2000.0, 1.0),
    "high": Sheets(325.0 + 45.0, 2000.0 + 300.0, 1.0 + 0.125),
    "low": Sheets(325.0 - 48.0, 2000.0 - 300.0, 1.0 - 0.125),
}
MIMS = {
    "nominal": Mim(2e-15, 1.5e-07),
    "high": Mim(2e-15 + 2.3e-16, 1.5e-07 + 9.5e-08),
    "low": Mim(2e-15 - 2.2e-16, 1.5e-07 - 9.5e-08),
}

# sw_polycd in metres, from continuous/parameters_fet_*.spice.
POLYCD = {"tt": 0.0, "ss": 5.5e-09, "ff": -5.5e-09, "sf": 0.0, "fs": 0.0}

# Body temperature coefficients of res_high_po, the kit's generic poly body.
POLY_BODY_TC1 = 0.514e-3
POLY_BODY_TC2 = 0.122e-5


def resistance(kind, w, l, process="tt", rc="nominal", temp=27.0):
    """Small-signal resistance in ohms of one resistor, w and l in um."""
    offset, per_um, head = _terms(kind, w, process, rc, temp)
    l = _size("l", l)
    return head + per_um * _effective_length(kind, l, offset)


def resistor_length(kind, w, ohms, process="tt", rc="nominal", temp=27.0, grid=GRID):
    """Length in um, on grid, whose resistance is nearest to ohms."""
    offset, per_um, head = _terms(kind, w, process, rc, temp)
    ohms = _size("resistance", ohms)
    grid = _size("grid", grid)
    if ohms <= head:
        raise PassiveError(f"{kind} at w = {w} um cannot give {ohms} ohm, "
                           f"as its heads alone are {head:.6g} ohm")
    exact = (ohms - head) / per_um - offset
    length = _round(exact, grid)
    if length <= max(0.0, -offset):
        raise PassiveError(f"{kind} at w = {w} um needs l = {exact:.6g} um for {ohms} ohm, "
                           f"which gives no positive length on the {grid} um grid")
    return length


def capacitance(w, l, process="tt", rc="nominal", temp=27.0):
    """Capacitance in farads of one cap_mim_m3_1 unit, w and l in um."""
    # The kit's MIM model has no process or temperature term, so process and temp are only checked.
    _process(process)
    _temperature(temp)
    mim = _mim(rc)
    w = _size("w", w)
    l = _size("l", l)
    return mim.area * (w + mim.dw * 1e6) * (l + mim.dw * 1e6)


def square_side(farads, units, rc="nominal", grid=GRID):
    """Side in um, on grid, of units equal square cap_mim_m3_1 units that sum nearest to farads."""
    farads = _size("capacitance", farads)
    grid = _size("grid", grid)
    if isinstance(units, bool) or not isinstance(units, int) or units <= 0:
        raise PassiveError(f"units must be a positive integer, not {units!r}")
    mim = _mim(rc)
    exact = math.sqrt(farads / units / mim.area) - mim.dw * 1e6
    side = _round(exact, grid)
    if side <= 0:
        raise PassiveError(f"{units} cap_mim_m3_1 units need a side of {exact:.6g} um for {farads} F, "
                           f"which gives no positive side on the {grid} um grid")
    return side


def _terms(kind, w, process, rc, temp):
    """Length offset (um), body ohms per um of effective length and head ohms of one resistor."""
    if kind not in KINDS:
        raise PassiveError(f"unknown resistor kind {kind!r}; kinds are {', '.join(KINDS)}")
    polycd = POLYCD[_process(process)]
    if rc not in SHEETS:
        raise PassiveError(f"unknown resistor corner {rc!r}; corners are {', '.join(SHEETS)}")
    sheets = SHEETS[rc]
    temp = _temperature(temp)
    w = _size("w", w)
    crowding = 0.0672 * max(0.69 - w, 0.0)
    if kind == "res_high_po":
        # The kit adds 2*sw_polycd in metres to a width in um, a shift of 1e-8 um at most,
        # after it already counts sw_polycd*2e6 in um through rbody_dw. We keep both as written.
        width = w + (-0.001 + polycd * 2e6) - crowding + 2 * polycd
        # One head element carries both ends, with no temperature coefficient in the kit.
        head = 345.8312 * sheets.head / (width + 0.1558)
        body = sheets.high * _factor(POLY_BODY_TC1, POLY_BODY_TC2, temp - 30.0)
        offset = 0.247
    else:
        # The kit adds 2*sw_polycd in metres to a width in um, so the process moves xhigh by under 1e-7.
        width = w - 0.056 + 2 * polycd - crowding
        head = 2 * 188.2 / (width + 1.41) * sheets.head * _factor(-4.3e-4, -1.3e-5, temp - 25.0)
        # The kit's body tc1 depends on the corner's sheet resistance. ngspice-45 turns this body
        # into a behavioural source for its voltage terms and drops tc1 and tc2 on the way, so its
        # xhigh body does not drift with temperature. We follow the model text.
        body = sheets.xhigh * _factor(-1.47e-3 - 5e-7 * sheets.xhigh, 2.7e-6, temp - 25.0)
        # We leave out the body's voltage and substrate factors, both 1 at zero volts, because
        # the sizing uses the small-signal resistance at small voltage across the body.
        offset = -0.0592
    if width <= 0:
        raise PassiveError(f"{kind} at w = {w} um has no positive effective width in the kit's model")
    # We leave out the p2ps capacitors to substrate, which the sizing adds separately if at all.
    return offset, body / width, head


def _effective_length(kind, l, offset):
    length = l + offset
    if length <= 0:
        raise PassiveError(f"{kind} at l = {l} um has no positive effective length in the kit's model")
    return length


def _factor(tc1, tc2, difference):
    return 1.0 + tc1 * difference + tc2 * difference * difference


def _round(value, grid):
    return round(math.floor(value / grid + 0.5) * grid, 9)


def _process(process):
    if process not in POLYCD:
        raise PassiveError(f"unknown process corner {process!r}; corners are {', '.join(POLYCD)}")
    return process


def _mim(rc):
    if rc not in MIMS:
        raise PassiveError(f"unknown capacitor corner {rc!r}; corners are {', '.join(MIMS)}")
    return MIMS[rc]


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise PassiveError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _temperature(temp):
    return _number("temperature", temp)


def _size(name, value):
    value = _number(name, value)
    if value <= 0:
        raise PassiveError(f"{name} must be positive, not {value!r}")
    return value
