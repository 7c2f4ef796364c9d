import tomllib
from pathlib import Path

from artsize.cli import InputError
from artsize.devices import DEVICES

DESIGN = "design/comparator/design.toml"

SECTIONS = {
    "conditions": ("input_cm", "vrefp", "vrefn"),
    "threshold": ("share", "tolerance", "decision_vds"),
}
GROUPS = ("input_triode", "reference_triode", "latch_n", "latch_p", "reset_p", "enable_n", "gate_n", "gate_p")


class ComparatorError(InputError, RuntimeError):
    pass


def load_design(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ComparatorError(f"{path}: cannot read the design file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ComparatorError(f"{path}: not valid TOML ({error})") from None
    for section, keys in SECTIONS.items():
        entry = data.get(section)
        if not isinstance(entry, dict):
            raise ComparatorError(f"{path}: section [{section}] is missing")
        for key in keys:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ComparatorError(f"{path}: [{section}] {key} = {value!r} is not a number")
    groups = data.get("devices")
    if not isinstance(groups, dict):
        raise ComparatorError(f"{path}: section [devices] is missing")
    for name in GROUPS:
        group = groups.get(name)
        if not isinstance(group, dict):
            raise ComparatorError(f"{path}: [devices.{name}] is missing")
        polarity = "p" if name.endswith("_p") else "n"
        if group.get("type") not in DEVICES or DEVICES[group["type"]].polarity != polarity:
            kind = "PMOS" if polarity == "p" else "NMOS"
            raise ComparatorError(f"{path}: [devices.{name}] type {group.get('type')!r} is not a tabled {kind} device")
        count = group.get("fingers")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ComparatorError(f"{path}: [devices.{name}] fingers = {count!r} is not a positive integer")
        if isinstance(group.get("l"), bool) or not isinstance(group.get("l"), (int, float)):
            raise ComparatorError(f"{path}: [devices.{name}] l = {group.get('l')!r} is not a number")
    capacitor = data.get("branch_capacitor")
    if not isinstance(capacitor, dict) or isinstance(capacitor.get("ff"), bool) or not isinstance(capacitor.get("ff"), (int, float)) \
            or not capacitor["ff"] > 0:
        raise ComparatorError(f"{path}: [branch_capacitor] ff is missing or not a positive number")
    return data
