import argparse
import sys
from pathlib import Path

from artsize import cli
from artsize.circuit import load_sizes
from artsize.ota.design import load_design
from artsize.ota.topology import topology

DESIGN = "design/ota/design.toml"
SIZES = "design/ota/sizes.json"
README = "design/ota/README.md"
LEAD = "The table below is written by `make describe`"
HEADER = ("| Device | Type | Group | Role | Drain | Gate | Source | Body |", "|---|---|---|---|---|---|---|---|")


class DescribeError(cli.InputError):
    pass


def device_table(design, sizes):
    """The README's device table from the tool's description of the OTA and the sized types."""
    lines = list(HEADER)
    for device in topology(design):
        if device.name not in sizes:
            raise DescribeError(f"the sizes file has no {device.name}")
        names = f"{device.name}, {device.partner}" if device.partner else device.name
        lines.append(f"| {names} | {sizes[device.name].type} | {device.group} | {device.role} | "
                     f"{device.drain} | {device.gate} | {device.source} | {device.body} |")
    return "\n".join(lines)


def rewrite(text, table, source):
    """The README with the table after the line that names this command replaced."""
    lines = text.split("\n")
    leads = [k for k, line in enumerate(lines) if line.startswith(LEAD)]
    if len(leads) != 1:
        raise DescribeError(f"{source}: {len(leads)} lines start with {LEAD!r}, not one")
    start = leads[0] + 2
    if lines[start - 1] != "" or lines[start:start + 1] != [HEADER[0]]:
        raise DescribeError(f"{source}: the device table does not follow the line that names it")
    end = start
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    return "\n".join(lines[:start] + table.split("\n") + lines[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m artsize.ota.describe", description="write the OTA's device table into its README")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--readme", default=README)
    parser.add_argument("--check", action="store_true", help="fail when the README's table differs from the description")
    arguments = parser.parse_args(argv)
    readme = Path(arguments.readme)
    try:
        text = readme.read_text()
    except OSError as error:
        raise DescribeError(f"{readme}: cannot read it ({error.strerror})") from None
    new = rewrite(text, device_table(load_design(arguments.design), load_sizes(arguments.sizes)), readme)
    if arguments.check:
        if new != text:
            print(f"{readme}: the device table differs from the description; make describe writes it")
            return 1
        print(f"{readme}: the device table is the description's")
        return 0
    readme.write_text(new)
    print(f"wrote the device table of {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
