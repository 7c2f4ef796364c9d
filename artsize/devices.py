import re
from dataclasses import dataclass

from artsize.cli import InputError

# 2.25 um halves the widest step inside a model bin, where nfet_01v8_lvt's gds at 2.13 um read
# 5.7% low against ngspice from the 2, 2.5 and 3 um tables, and 1.7% low with it.
LVT_LENGTHS = (350, 400, 500, 600, 750, 1000, 1500, 2000, 2250, 2500, 3000, 4000)
# The contacted source or drain strip that the layout template draws between two gates, in nm.
# Tiles share their end strips with the next tile, so each finger owns half a strip on each side.
DIFFUSION_LENGTH = 500
DIFFUSION_KEYS = ("ad", "as", "pd", "ps")
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class DeviceError(InputError, ValueError):
    pass


@dataclass(frozen=True)
class DeviceType:
    """One MOS device type of the kit, with lengths and widths in nm."""

    name: str
    polarity: str
    finger_width: int
    min_length: int
    max_length: int
    table_lengths: tuple
    thick_oxide: bool
    vgs_start: int = 0
    bin_edges: tuple = ()
    length_breaks: tuple = ()

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def instance(self):
        """The BSIM4 instance inside the kit's subcircuit, as ngspice names it from outside."""
        return f"m{self.model}"

    def diffusion(self, nf):
        """ad and as in um2 and pd and ps in um of nf fingers as the layout template draws them.

        Each finger owns half the strip on each side of its gate. The perimeter takes in the
        gate edge, as BSIM4 with perMod = 1 reads it and as Magic extracts it. The kit sets
        .option scale=1.0u, so these are bare numbers and never carry an SI suffix."""
        area = nf * DIFFUSION_LENGTH * self.finger_width / 2 / 1e6
        perimeter = nf * (DIFFUSION_LENGTH + self.finger_width) / 1000
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}

    def diffusion_words(self, nf):
        return " ".join(f"{key}={value:.6g}" for key, value in self.diffusion(nf).items())

    def check_length(self, length):
        if not self.min_length <= length <= self.max_length:
            raise DeviceError(
                f"{self.name}: L = {length} nm is outside its allowed lengths "
                f"{self.min_length} to {self.max_length} nm"
            )


# bin_edges are the lengths in the tabled range where the kit's models change bin. The
# models are continuous there but their slopes are not, so lookups interpolate in L only
# between nodes of one bin. The native device's model bins stop at 0.908 um, and it
# conducts at Vgs = 0, so its tables start at -0.6 V. Its model also steps at the bin
# edge of 0.6 um (Vth -52 mV at 0.600 um, +36 mV at 0.610 um), so that edge is a break
# that no lookup crosses, and 0.61 um is tabled as the first length past it. nfet_01v8
# and pfet_01v8 are tabled only for comparison and for the planted wrong-table fault.
DEVICES = {
    device.name: device
    for device in (
        DeviceType("nfet_01v8_lvt", "n", 1500, 350, 20000, LVT_LENGTHS, False, bin_edges=(500, 1000, 2000)),
        DeviceType("pfet_01v8_lvt", "p", 1500, 350, 20000, LVT_LENGTHS, False, bin_edges=(500, 1000, 1500, 2000)),
        DeviceType(
            "nfet_03v3_nvt", "n", 1500, 500, 908, (500, 550, 600, 610, 750, 900), True,
            vgs_start=-600, length_breaks=(600,),
        ),
        DeviceType("nfet_01v8", "n", 1500, 150, 20000, LVT_LENGTHS, False, bin_edges=(500, 1000, 2000)),
        DeviceType("pfet_01v8", "p", 1500, 150, 20000, LVT_LENGTHS, False, bin_edges=(500, 1000, 2000)),
    )
}


def device_type(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise DeviceError(f"unknown device {name!r}; known devices are {', '.join(DEVICES)}") from None


def check_diffusions(text, source):
    """Every transistor line of a deck or netlist carries ad, as, pd and ps once each, as bare
    numbers equal to the layout template's geometry for its finger count."""
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        models = [word.removeprefix("sky130_fd_pr__") for word in words if word.startswith("sky130_fd_pr__")]
        if not models or models[0] not in DEVICES:
            continue
        values = {}
        for word in words:
            key, _, value = word.partition("=")
            values.setdefault(key.lower(), []).append(value)
        try:
            nf = int(values.get("nf", ["1"])[0])
        except ValueError:
            raise DeviceError(f"{source}: {words[0]} has nf={values['nf'][0]}, not a whole number") from None
        drawn = DEVICES[models[0]].diffusion(nf)
        for key in DIFFUSION_KEYS:
            found = values.get(key, [])
            if len(found) != 1:
                raise DeviceError(f"{source}: {words[0]} gives {key} {len(found)} times, where the drawn diffusion needs it once")
            if not _NUMBER.fullmatch(found[0]):
                raise DeviceError(f"{source}: {words[0]} has {key}={found[0]}, not a bare number; the kit's .option "
                                  "scale=1.0u scales a value with an SI suffix to nothing")
            if abs(float(found[0]) - drawn[key]) > 1e-6 * drawn[key]:
                raise DeviceError(f"{source}: {words[0]} has {key}={found[0]} where the layout template draws "
                                  f"{drawn[key]:.6g} for {nf} fingers")
