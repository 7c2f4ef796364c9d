import subprocess
import sys
from pathlib import Path

from artsize.netlist import cells

ROOT = Path(__file__).resolve().parent.parent


def netlist_of(schematic, sizes, out):
    """A schematic's netlist as `make netlists` writes it, with its symbol's port order."""
    command = [sys.executable, "-m", "artsize.netlist", str(schematic), "--sizes", str(sizes), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return Path(out).read_text()


def differences(text, cell, ports, wanted, sizes):
    """Every way a netlisted cell differs from its description and its sizes. wanted gives each
    device's nets in the netlist's order: drain, gate, source and body of a transistor, the top
    plate then the bottom plate of a capacitor."""
    blocks = cells(text)
    if cell not in blocks:
        return [f"no .subckt {cell}"]
    block = blocks[cell]
    found = []
    if tuple(block["ports"]) != tuple(ports):
        found.append(f"ports {' '.join(block['ports'])}, not {' '.join(ports)}")
    drawn = []
    for words in block["lines"]:
        name = words[0][1:] if words[0][:1] in "Xx" else words[0]
        drawn.append(name)
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            found.append(f"{words[0]} names no single kit model")
            continue
        terms = tuple(words[1:words.index(models[0])])
        if name not in wanted:
            found.append(f"{words[0]} is not in the description")
        elif terms != wanted[name]:
            found.append(f"{words[0]} is on {' '.join(terms)}, not {' '.join(wanted[name])}")
        if name in sizes and models[0] != f"sky130_fd_pr__{sizes[name].type}":
            found.append(f"{words[0]} is a {models[0]}, not a {sizes[name].type}")
    for name in sorted(set(drawn)):
        if drawn.count(name) > 1:
            found.append(f"{name} is drawn {drawn.count(name)} times")
    for name in sorted(set(sizes) - set(drawn)):
        found.append(f"{name} of the sizes is not drawn")
    for name in sorted(set(drawn) - set(sizes)):
        found.append(f"{name} has no size")
    for name in sorted(set(wanted) - set(sizes)):
        found.append(f"{name} of the description has no size")
    return found


def edited(text, name, old, new):
    """The netlist with one device's line changed."""
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(f"X{name} "))
    assert old in lines[index]
    lines[index] = lines[index].replace(old, new, 1)
    return "\n".join(lines) + "\n"
