import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from artsize.cli import InputError
from artsize.devices import DEVICES
from artsize.circuit import RESISTOR_WIDTH

TOPOLOGIES = ("folded_cascode", "telescopic")
CMFB_LOADS = ("folded", "mirror")

# section: {key: (low, high)} for numbers, or a tuple of allowed words
SECTIONS = {
    "conditions": {"vdd": (1.0, 2.0), "temp": (-40, 125), "vcmi": (0.0, 1.8), "vcmo": (0.0, 1.8)},
    "load": {"load_pf": (0.01, 100), "sample_pf": (0.01, 100), "feedback_pf": (0.01, 100)},
    "targets": {
        "ugf_mhz": (1, 10000),
        "second_pole_ratio": (0.5, 10),
        "cmfb_ugf_ratio": (0.05, 2),
        "phase_ns": (1, 10000),
        "settle_error": (1e-6, 0.1),
        "settle_fraction": (0.1, 1.0),
        "reset_step_v": (0.0, 1.0),
        "load_step_v": (0.0, 2.0),
        "switch_ron_ohm": (1, 1e6),
    },
    "compensation": {"cc_pf": (0.01, 100), "cc_units": (1, 64), "rz_ratio": (0.5, 4), "rz_resistor": RESISTOR_WIDTH},
    "first_stage": {"topology": TOPOLOGIES, "fold_ratio": (0.05, 10), "pmos_drop_v": (0.02, 1.0), "nmos_drop_v": (0.02, 1.0)},
    "cmfb": {
        "load": CMFB_LOADS,
        "mirror_ratio": (0.5, 32),
        "sense_ohm": (1e3, 1e8),
        "sense_ff": (1, 10000),
        "sense_resistor": RESISTOR_WIDTH,
    },
    "bias": {
        "reference_ua": (0.1, 1000),
        "reference_ratio": (1.5, 64),
        "cascode_bias_ua": (0.1, 1000),
        "reference_resistor": RESISTOR_WIDTH,
        "pullup_ohm": (1e3, 1e8),
        "pullup_resistor": RESISTOR_WIDTH,
    },
}

# Device groups whose members share a gate and a current density, and what each needs.
SIZED_GROUPS = (
    "input_pair", "nmos_source", "pmos_source", "pmos_cascode", "nmos_cascode", "nmos_load", "second_stage",
    "output_source", "cmfb_pair",
)
LENGTH_GROUPS = ("pmos_bias_triode", "nmos_bias_triode", "pmos_replica", "switch_n", "switch_p")
COUNTED_GROUPS = ("startup_sense", "startup_injector")
POLARITY = {
    "input_pair": None, "nmos_source": "n", "pmos_source": "p", "pmos_cascode": "p", "nmos_cascode": "n",
    "nmos_load": "n", "second_stage": "n", "output_source": "p", "cmfb_pair": "n", "pmos_bias_triode": "p", "nmos_bias_triode": "n",
    "pmos_replica": "p",
    "switch_n": "n", "switch_p": "p", "startup_sense": "n", "startup_injector": "n",
}


class DesignError(InputError, ValueError):
    pass


@dataclass(frozen=True)
class Group:
    name: str
    types: tuple
    lengths: tuple
    gm_id: float = None
    fingers: int = None
    finger_multiple: int = 1

    @property
    def type(self):
        return self.types[0]

    @property
    def l(self):
        return self.lengths[0]

    def candidates(self):
        """Each device type with its length, in the designer's order of preference."""
        return list(zip(self.types, self.lengths))


@dataclass(frozen=True)
class Design:
    path: Path
    values: dict
    groups: dict

    def __getitem__(self, section):
        return self.values[section]

    def with_group(self, name, **changes):
        group = self.groups[name]
        fields = {**group.__dict__, **changes}
        return Design(self.path, self.values, {**self.groups, name: Group(**fields)})


def load_design(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design file ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    known = set(SECTIONS) | {"devices"}
    for section in data:
        if section not in known:
            raise DesignError(f"{path}: unknown section [{section}]")
    values = {}
    for section, keys in SECTIONS.items():
        entry = data.get(section)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: section [{section}] is missing")
        values[section] = {}
        for key in entry:
            if key not in keys:
                raise DesignError(f"{path}: [{section}] has an unknown key {key}")
        for key, allowed in keys.items():
            if key not in entry:
                raise DesignError(f"{path}: [{section}] {key} is missing")
            values[section][key] = _value(path, f"[{section}] {key}", entry[key], allowed)
    groups = _groups(path, data.get("devices"), values["first_stage"]["topology"])
    return Design(path, values, groups)


def _value(path, where, value, allowed):
    if isinstance(allowed, tuple) and len(allowed) == 2 and all(isinstance(x, (int, float)) for x in allowed):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"{path}: {where} = {value!r} is not a number")
        low, high = allowed
        if not low <= value <= high:
            raise DesignError(f"{path}: {where} = {value!r} is outside {low:g} to {high:g}")
        return float(value)
    if value not in allowed:
        raise DesignError(f"{path}: {where} = {value!r} is not one of {', '.join(map(str, allowed))}")
    return value


def _groups(path, entries, topology):
    if not isinstance(entries, dict):
        raise DesignError(f"{path}: section [devices] is missing")
    names = SIZED_GROUPS + LENGTH_GROUPS + COUNTED_GROUPS
    for name in entries:
        if name not in names:
            raise DesignError(f"{path}: [devices.{name}] is not a device group of the OTA")
    groups = {}
    for name in names:
        where = f"[devices.{name}]"
        entry = entries.get(name)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: {where} is missing")
        allowed = {"type", "l"} | ({"gm_id", "finger_multiple"} if name in SIZED_GROUPS else set())
        allowed |= {"fingers"} if name in COUNTED_GROUPS else set()
        for key in entry:
            if key not in allowed:
                raise DesignError(f"{path}: {where} has an unknown key {key}")
        for key in sorted(allowed - {"finger_multiple"}):
            if key not in entry:
                raise DesignError(f"{path}: {where} {key} is missing")
        types = entry["type"] if isinstance(entry["type"], list) else [entry["type"]]
        if not types or any(kind not in DEVICES for kind in types):
            raise DesignError(f"{path}: {where} type {entry['type']!r} is not a tabled device ({', '.join(DEVICES)})")
        polarity = POLARITY[name] or ("p" if topology == "telescopic" else "n")
        for kind in types:
            if DEVICES[kind].polarity != polarity:
                raise DesignError(f"{path}: {where} type {kind} is not {'a PMOS' if polarity == 'p' else 'an NMOS'} device")
        lengths = entry["l"] if isinstance(entry["l"], list) else [entry["l"]] * len(types)
        if len(lengths) != len(types):
            raise DesignError(f"{path}: {where} gives {len(lengths)} lengths for {len(types)} device types")
        lengths = tuple(_value(path, f"{where} l", value, (0.01, 100)) for value in lengths)
        gm_id = _value(path, f"{where} gm_id", entry["gm_id"], (2, 30)) if "gm_id" in entry else None
        fingers = entry.get("fingers")
        multiple = entry.get("finger_multiple", 1)
        for key, count in (("fingers", fingers), ("finger_multiple", multiple)):
            if count is not None and (isinstance(count, bool) or not isinstance(count, int) or count < 1):
                raise DesignError(f"{path}: {where} {key} = {count!r} is not a positive integer")
        groups[name] = Group(name, tuple(types), lengths, gm_id, fingers, multiple)
    return groups
