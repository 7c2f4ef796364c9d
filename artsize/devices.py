from dataclasses import dataclass

from artsize.cli import InputError

LVT_LENGTHS = (350, 400, 500, 600, 750, 1000, 1500, 2000, 2500, 3000, 4000)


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
