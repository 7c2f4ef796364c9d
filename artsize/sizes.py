import json
import math
from dataclasses import dataclass
from pathlib import Path

from artsize.cli import InputError
from artsize.devices import DEVICES

MOS_MIN_LENGTH = {name: device.min_length / 1000 for name, device in DEVICES.items()}
RESISTOR_WIDTH = {
    f"res_{kind}_po_{code}": float(code.replace("p", "."))
    for kind in ("high", "xhigh")
    for code in ("0p35", "0p69", "1p41", "2p85", "5p73")
}
CAPACITORS = {"cap_mim_m3_1"}
KNOWN_TYPES = set(MOS_MIN_LENGTH) | set(RESISTOR_WIDTH) | CAPACITORS


class SizeError(InputError, ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float
    l: float
    nf: int
    m: int

    @property
    def finger_width(self):
        return self.w / self.nf


def load_sizes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"{path}: cannot read sizes file ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizeError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise SizeError(f"{path}: no \"devices\" object")
    if not data["devices"]:
        raise SizeError(f"{path}: \"devices\" is empty")
    return {name: _device(path, name, entry) for name, entry in data["devices"].items()}


def _device(path, name, entry):
    where = f"{path}: device {name}"
    if not isinstance(entry, dict):
        raise SizeError(f"{where}: entry is not an object")
    kind = entry.get("type")
    if kind is None:
        raise SizeError(f"{where}: field type is missing")
    if kind not in KNOWN_TYPES:
        raise SizeError(f"{where}: field type: unknown device type {kind!r}")
    required = ["w", "l", "m"] + (["nf"] if kind in MOS_MIN_LENGTH else [])
    for field in required:
        if field not in entry:
            raise SizeError(f"{where}: field {field} is missing")
    w = _length(where, "w", entry["w"])
    l = _length(where, "l", entry["l"])
    nf = _count(where, "nf", entry.get("nf", 1))
    m = _count(where, "m", entry["m"])
    if kind in MOS_MIN_LENGTH and l < MOS_MIN_LENGTH[kind] - 1e-9:
        raise SizeError(f"{where}: field l: {l} um is below the {kind} minimum of {MOS_MIN_LENGTH[kind]} um")
    if kind in RESISTOR_WIDTH and abs(w - RESISTOR_WIDTH[kind]) > 1e-9:
        raise SizeError(f"{where}: field w: {w} um does not match {kind}, which is {RESISTOR_WIDTH[kind]} um wide")
    return Device(name, kind, w, l, nf, m)


def _length(where, field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizeError(f"{where}: field {field}: {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SizeError(f"{where}: field {field}: {value!r} is not a positive number")
    return float(value)


def _count(where, field, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizeError(f"{where}: field {field}: {value!r} is not an integer")
    if value <= 0:
        raise SizeError(f"{where}: field {field}: {value!r} is not a positive integer")
    return value


def write_sizes(path, text, command, check):
    """Write a block's sizes, or with check hold the committed file to them and write nothing."""
    if not check:
        Path(path).write_text(text)
        print(f"wrote {path}")
        return
    try:
        committed = Path(path).read_text()
    except OSError as error:
        raise SizeError(f"{path}: cannot read the committed sizes ({error.strerror})") from None
    if committed != text:
        raise SizeError(f"{path} differs from what `{command}` writes now; run `{command}` and commit the result")
    print(f"{path} matches what `{command}` writes now")
