import math
import tomllib
from pathlib import Path

from artsize.circuit import headroom_points
from artsize.cli import InputError
from artsize.devices import DEVICES
from artsize.tgate.topology import KINDS, SWITCHES

DESIGN = "design/tgate/design.toml"
DEVICE_KEYS = ("nmos", "pmos", "largest_fingers")
COMMON_KEYS = ("kind", "l", "load_pf")
RULE_KEYS = {
    "spread": ("spread_ohm", "gate_share", "ratios"),
    "time_constant": ("time_constant_ns",),
}
# Bounds past which an entry is a slip rather than a design.
LARGEST_LOAD_PF = 100
LARGEST_RATIO = 20


class TgateError(InputError, RuntimeError):
    pass


def lowest_supply():
    return min(point.vdd for point in headroom_points())


def _number(path, where, name, value, low, high, low_included=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TgateError(f"{path}: {where} {name} = {value!r} is not a number")
    if not (low <= value if low_included else low < value) or value > high:
        bound = "at least" if low_included else "above"
        raise TgateError(f"{path}: {where} {name} = {value!r} is out of range, {bound} {low:g} and at most {high:g}")
    return float(value)


def _devices(path, data):
    entry = data.get("devices")
    if not isinstance(entry, dict):
        raise TgateError(f"{path}: section [devices] is missing")
    for key in entry:
        if key not in DEVICE_KEYS:
            raise TgateError(f"{path}: [devices] has an unknown entry {key!r}")
    for key, polarity, kind in (("nmos", "n", "NMOS"), ("pmos", "p", "PMOS")):
        name = entry.get(key)
        if name not in DEVICES or DEVICES[name].polarity != polarity:
            raise TgateError(f"{path}: [devices] {key} = {name!r} is not a tabled {kind} device")
    count = entry.get("largest_fingers")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
        raise TgateError(f"{path}: [devices] largest_fingers = {count!r} is not a positive even integer")
    return entry


def _signal(path, key, entry):
    """The switch's signal as a low and a high end, equal for a fixed level."""
    top = lowest_supply()
    if ("signal" in entry) == ("level" in entry):
        raise TgateError(f"{path}: [{key}] needs either a signal range or a level")
    if "level" in entry:
        level = _number(path, f"[{key}]", "level", entry["level"], 0, top)
        if level >= top:
            raise TgateError(f"{path}: [{key}] level = {level!r} is out of range, below the lowest supply of {top:g} V")
        return level, level
    signal = entry["signal"]
    if not isinstance(signal, list) or len(signal) != 2:
        raise TgateError(f"{path}: [{key}] signal = {signal!r} is not a list of a low and a high end")
    low, high = (_number(path, f"[{key}]", "signal", value, 0, top) for value in signal)
    if not low < high < top:
        raise TgateError(f"{path}: [{key}] signal = {signal!r} is out of range, a rising range below the lowest supply of {top:g} V")
    return low, high


def _switch(path, key, sized_on, entry, devices):
    if not isinstance(entry, dict):
        raise TgateError(f"{path}: section [{key}] is missing")
    kind = entry.get("kind")
    if kind not in KINDS:
        raise TgateError(f"{path}: [{key}] kind = {kind!r} is not one of {', '.join(KINDS)}")
    if sized_on == "spread" and kind != "transmission_gate":
        raise TgateError(f"{path}: [{key}] kind = {kind!r}, where a switch sized on its spread is a transmission_gate")
    allowed = COMMON_KEYS + ("signal", "level") + RULE_KEYS[sized_on]
    if sized_on == "time_constant" and kind == "transmission_gate":
        allowed += ("ratios",)
    for name in entry:
        if name not in allowed:
            raise TgateError(f"{path}: [{key}] has an unknown entry {name!r}")
    for name in COMMON_KEYS[1:] + RULE_KEYS[sized_on] + (("ratios",) if "ratios" in allowed else ()):
        if name not in entry:
            raise TgateError(f"{path}: [{key}] {name} is missing")
    found = {"key": key, "kind": kind, "sized_on": sized_on}
    length = _number(path, f"[{key}]", "l", entry["l"], 0, 100)
    for type_name in ((devices["pmos"],) if kind == "pmos" else (devices["nmos"], devices["pmos"])):
        if round(length * 1000) not in DEVICES[type_name].table_lengths or abs(length * 1000 - round(length * 1000)) > 1e-6:
            listed = ", ".join(f"{value / 1000:g}" for value in DEVICES[type_name].table_lengths)
            raise TgateError(f"{path}: [{key}] l = {length!r} is out of range, not a {type_name} table length ({listed} um)")
    found["l"] = length
    found["signal"] = _signal(path, key, entry)
    found["load_pf"] = _number(path, f"[{key}]", "load_pf", entry["load_pf"], 0, LARGEST_LOAD_PF)
    if sized_on == "spread":
        found["spread_ohm"] = _number(path, f"[{key}]", "spread_ohm", entry["spread_ohm"], 0, 1e6)
        found["gate_share"] = _number(path, f"[{key}]", "gate_share", entry["gate_share"], 0, 1)
    else:
        found["time_constant_ns"] = _number(path, f"[{key}]", "time_constant_ns", entry["time_constant_ns"], 0, 1e3)
    if "ratios" in allowed:
        found["ratios"] = _ratios(path, key, entry["ratios"])
    return found


def _ratios(path, key, ratios):
    if not isinstance(ratios, list) or not ratios:
        raise TgateError(f"{path}: [{key}] ratios = {ratios!r} is not a list of numbers")
    found = [_number(path, f"[{key}]", "ratios", value, 0, LARGEST_RATIO) for value in ratios]
    if len(set(found)) != len(found):
        raise TgateError(f"{path}: [{key}] ratios = {ratios!r} names a ratio twice")
    return found


def load_design(path):
    """The switches' design as checked records: the devices, and each switch's kind, length,
    signal as a low and high end, load and rule."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TgateError(f"{path}: cannot read the design file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TgateError(f"{path}: not valid TOML ({error})") from None
    known = {"devices"} | {switch.key for switch in SWITCHES}
    for section in data:
        if section not in known:
            raise TgateError(f"{path}: unknown section [{section}]")
    devices = _devices(path, data)
    switches = {switch.key: _switch(path, switch.key, switch.sized_on, data.get(switch.key), devices) for switch in SWITCHES}
    return {"devices": dict(devices), "switches": switches}
