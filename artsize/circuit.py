import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from artsize.cli import InputError
from artsize.devices import DEVICES

HEADROOM = 0.100
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
HEADROOM_TEMPERATURES = (0, 85)
HEADROOM_SUPPLIES = (1.4, 1.6)
FINGER = {name: device.finger_width / 1000 for name, device in DEVICES.items()}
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


class LimitsError(InputError, ValueError):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float
    rc: str = "nominal"

    @property
    def name(self):
        rc = "" if self.rc == "nominal" else f" rc {self.rc},"
        return f"{self.process},{rc} {self.temp:g} C, {self.vdd:g} V"


def headroom_points():
    return [Point(p, t, v) for p in PROCESSES for t in HEADROOM_TEMPERATURES for v in HEADROOM_SUPPLIES]


def read_limits(limits):
    try:
        return tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"{limits}: cannot read the specification's limits ({error})") from None


def signoff_points(limits):
    """The sign-off corners, each at the temperatures and supplies of the binding rows."""
    return [point for _, points in signoff_corners(limits) for point in points]


def signoff_corners(limits):
    """Each sign-off corner's name and its points at the temperatures and supplies of the
    binding rows."""
    data = read_limits(limits)
    rows = [row for row in data.get("spec", []) if not row.get("stretch") and "at" in row]
    corners = data.get("corner", [])
    if not rows or not corners:
        raise LimitsError(f"{limits}: no corners or no binding rows with an 'at' list")
    temps = sorted({t for row in rows for t in row["at"]["temp"]})
    supplies = sorted({v for row in rows for v in row["at"]["vdd"]})
    found = []
    for corner in corners:
        if corner.get("res", "nominal") != corner.get("cap", corner.get("res", "nominal")):
            raise LimitsError(f"{limits}: corner {corner['name']} moves resistors and capacitors apart")
        rc = corner.get("res", "nominal")
        found.append((corner["name"], [Point(corner["process"], t, v, rc) for t in temps for v in supplies]))
    return found


@dataclass(frozen=True)
class Device:
    """One device of a block, or the first of a pair, with the nets of its drain, gate, source
    and body. A partner takes the mirror nets of the other side."""

    name: str
    partner: str | None
    group: str
    role: str
    drain: str
    gate: str
    source: str
    body: str
    # The partner's drain, gate, source and body where they are not the mirror nets of the
    # first's, as in the CMFB amplifier, whose two branches differ.
    partner_nets: tuple = None


@dataclass(frozen=True)
class Size:
    """A device's size: type, length, fingers, multiplier and total width, in um. A MOS
    device's width follows from its fingers where it is not given."""

    type: str
    l: float
    nf: int = 1
    m: int = 1
    w: float = None

    def __post_init__(self):
        if self.w is None:
            object.__setattr__(self, "w", round(self.nf * FINGER.get(self.type, 0), 6))

    @property
    def count(self):
        return self.nf * self.m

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
    return Size(kind, l, nf, m, w)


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
