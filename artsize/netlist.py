import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from artsize import cli
from artsize.devices import DEVICES, check_diffusions
from artsize.circuit import load_sizes

PLACEHOLDER = re.compile(r"\{\{\s*([A-Za-z_]\w*)\.(\w+)\s*\}\}")
FIELDS = ("type", "w", "l", "nf", "m")
XSCHEM_TIMEOUT = 120
XSCHEM_LOG_LINES = ("Using run time directory", "Sourcing ")
SIZE_KEYS = ("w", "l", "nf", "m", "mult", "mf")
# The kit's xschemrc, and our symbols on the library path.
RCFILE = Path(__file__).resolve().parent.parent / "xschemrc"


class NetlistError(cli.InputError):
    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


def fill(text, devices, source):
    missing = []

    def value(match):
        name, field = match.groups()
        if name not in devices or field not in FIELDS:
            missing.append(match.group(0))
            return match.group(0)
        number = getattr(devices[name], field)
        return number if isinstance(number, str) else format(number, ".12g")

    filled = PLACEHOLDER.sub(value, text)
    if missing:
        raise NetlistError(f"{source}: placeholder {missing[0]} has no entry in the sizes file")
    for line in filled.splitlines():
        if "{{" in line or "}}" in line:
            raise NetlistError(f"{source}: unreadable placeholder in line: {line}")
    return filled


def check_devices(text, devices, source):
    for line in text.splitlines():
        words = line.split()
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if not models or words[0].startswith((".", "*")):
            continue
        for word in words:
            key, _, value = word.partition("=")
            if key.lower() in SIZE_KEYS and not PLACEHOLDER.fullmatch(value):
                raise NetlistError(f"{source}: {words[0]} holds {word}, where a placeholder belongs")
        name = words[0][1:] if words[0][:1] in "Xx" else words[0]
        if name in devices and models[0] != f"sky130_fd_pr__{devices[name].type}":
            raise NetlistError(f"{source}: {words[0]} is a {models[0]}, not a {devices[name].type} as the sizes file says")


def add_diffusions(text, source):
    """Give every transistor line the ad, as, pd and ps that the layout template draws for its
    finger count. xschem's LVS format writes none, and netgen drops them in LVS."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        models = [word.removeprefix("sky130_fd_pr__") for word in words if word.startswith("sky130_fd_pr__")]
        if words and not words[0].startswith(("*", ".")) and models and models[0] in DEVICES:
            counts = [word.split("=", 1)[1] for word in words if word.lower().startswith("nf=")]
            if len(counts) != 1 or not counts[0].isdigit():
                raise NetlistError(f"{source}: {words[0]} has no single whole finger count")
            line = f"{line} {DEVICES[models[0]].diffusion_words(int(counts[0]))}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    check_diffusions(text, source)
    return text


def _block(lines, start, source):
    """One .subckt, its continuation lines joined and its comments dropped, and the line after its .ends."""
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            break
    else:
        raise NetlistError(f"{source}: {lines[start]} has no .ends")
    body = []
    for line in lines[start + 1:end]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            body.append(line)
    return "\n".join([lines[start]] + body + [".ends"]) + "\n", lines[start].split()[1:2]


def subcircuit(text, cell, source):
    """The cell's .subckt first, then the .subckt of each cell it uses."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    blocks = {}
    for start in starts:
        block, name = _block(lines, start, source)
        if not name:
            raise NetlistError(f"{source}: a .subckt line names no cell: {lines[start]}")
        if name[0] in blocks:
            raise NetlistError(f"{source}: .subckt {name[0]} is written twice")
        blocks[name[0]] = block
    if cell not in blocks:
        found = ", ".join(blocks) or "none"
        raise NetlistError(f"{source}: no .subckt named {cell} (found {found})")
    return blocks.pop(cell) + "".join(blocks.values())


def cells(text, source="netlist"):
    """Each .subckt of a written netlist: its ports and the words of each of its lines."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{source}: a .subckt line names no cell: {line}")
            if current is not None:
                raise NetlistError(f"{source}: .subckt {words[1]} starts inside .subckt {current}")
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current]["lines"].append(words)
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current} has no .ends")
    return found


def run_xschem(schematic, folder):
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError(f"{schematic}: xschem is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "")
    kit_rcfile = Path(pdk_root) / "sky130A/libs.tech/xschem/xschemrc"
    if not pdk_root or not kit_rcfile.is_file():
        raise NetlistError(f"{schematic}: no xschemrc at {kit_rcfile} (is PDK_ROOT set?)")
    # xschem's user folder must exist
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    name = schematic.stem + ".spice"
    log_file = folder / "xschem.log"
    command = [
        xschem, "-n", "-s", "-q", "-x", "-l", str(log_file),
        "--rcfile", str(RCFILE),
        "--tcl", "set undo_type memory; set lvs_netlist 1; set top_subckt 1",
        "-o", str(folder), "-N", name, str(schematic.resolve()),
    ]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"{schematic}: xschem did not finish in {XSCHEM_TIMEOUT} s") from None
    if not log_file.is_file():
        raise NetlistError(f"{schematic}: xschem wrote no log", result.stdout + result.stderr)
    log = log_file.read_text()
    output = "\n".join(part.strip() for part in (log, result.stdout, result.stderr) if part.strip())
    if result.returncode != 0:
        raise NetlistError(f"{schematic}: xschem exited with {result.returncode}", output)
    # xschem exits 0 when a symbol is missing, so its log is read line by line.
    unexpected = [line for line in log.splitlines() if line.strip() and not line.startswith(XSCHEM_LOG_LINES)]
    if unexpected:
        raise NetlistError(f"{schematic}: xschem reported {unexpected[0]}", output)
    netlist = folder / name
    if not netlist.is_file():
        raise NetlistError(f"{schematic}: xschem wrote no netlist", output)
    text = netlist.read_text()
    if "IS MISSING" in text:
        raise NetlistError(f"{schematic}: xschem left out a device whose symbol is missing", text)
    return text


def netlist(schematic, sizes, out):
    schematic, sizes, out = Path(schematic), Path(sizes), Path(out)
    out.unlink(missing_ok=True)
    if not schematic.is_file():
        raise NetlistError(f"{schematic}: no such schematic")
    devices = load_sizes(sizes)
    with tempfile.TemporaryDirectory(prefix="artsize_netlist_") as folder:
        try:
            raw = run_xschem(schematic, Path(folder))
        except NetlistError as error:
            if not error.output:
                raise
            log = out.with_name(out.name + ".xschem.log")
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(error.output)
            raise NetlistError(f"{error}; xschem's output is in {log}") from None
    text = subcircuit(raw, schematic.stem, schematic)
    check_devices(text, devices, schematic)
    text = add_diffusions(fill(text, devices, schematic), schematic)
    header = f"* generated by artsize.netlist from {schematic} and {sizes}\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(header + text)
    partial.replace(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m artsize.netlist",
                                     description="Netlist an xschem schematic as a subcircuit with sizes filled in.")
    parser.add_argument("schematic")
    parser.add_argument("--sizes", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    netlist(args.schematic, args.sizes, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
