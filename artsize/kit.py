import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from artsize.cli import InputError

DEFAULT_KIT = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
RC_CORNERS = ("high", "low")
# The library pairs each process with nominal resistors and capacitors. For a resistor and
# capacitor corner we take the process's section and swap these names, each the stated number
# of times.
_RC_NAMES = (("parameters_res_nom", "parameters_res_{rc}", 1), ("parameters_cap_nom", "parameters_cap_{rc}", 1),
             ("res_typical__cap_typical", "res_{rc}__cap_{rc}", 2))

_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?", re.I)


class KitError(InputError, RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    library: Path

    def section_files(self, corner):
        """Every file that the library's section for one corner reads, in reading order."""
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner!r}; corners are {', '.join(CORNERS)}")
        files = [self.library]
        _section(self.library, corner, files)
        return files

    def model_hash(self, corner):
        return _model_hash(self.library, corner)

    def corner_text(self, process, rc):
        """The library's section for one process with the resistor and capacitor corner rc, as
        lines that a deck can hold in place of .lib, every path absolute."""
        if process not in CORNERS:
            raise KitError(f"unknown corner {process!r}; corners are {', '.join(CORNERS)}")
        if rc not in RC_CORNERS:
            raise KitError(f"unknown resistor and capacitor corner {rc!r}; they are {', '.join(RC_CORNERS)}")
        lines = _section_lines(self.library, process)
        for old, new, count in _RC_NAMES:
            found = sum(line.count(old) for line in lines)
            if found != count:
                raise KitError(f"{self.library}: section {process} names {old} {found} times, not {count}")
            lines = [line.replace(old, new.format(rc=rc)) for line in lines]
        text = []
        for line in lines:
            match = _INCLUDE.match(line)
            if match and match.group(1).lower() != "lib":
                path = (self.library.parent / _strip(match.group(2))).resolve()
                if not path.is_file():
                    raise KitError(f"the {process}, rc {rc} corner reads {path}, which does not exist")
                line = f".include {path}"
            elif match:
                raise KitError(f"{self.library}: section {process} reads another section, {line.strip()}")
            text.append(line)
        return "\n".join(text) + "\n"


def find_kit(name=DEFAULT_KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so no process kit can be found")
    library = Path(root) / name / LIBRARY
    if not library.is_file():
        raise KitError(f"kit {name!r} not found: {library} does not exist")
    return Kit(name, library.resolve())


def _strip(path):
    return path.strip("'\"")


def _section(library, corner, files):
    for line in _section_lines(library, corner):
        _follow(library.parent, line, files)


def _section_lines(library, corner):
    lines, inside, found = [], False, False
    for line in library.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2:
            inside = words[1] == corner
            found = found or inside
        elif keyword == ".endl":
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise KitError(f"{library} has no section {corner!r}")
    return lines


def _follow(folder, line, files):
    match = _INCLUDE.match(line)
    if not match:
        return
    path = (folder / _strip(match.group(2))).resolve()
    if not path.is_file():
        raise KitError(f"the kit reads {path}, which does not exist")
    if match.group(3):
        files.append(path)
        _section(path, match.group(3), files)
        return
    if path in files:
        return
    files.append(path)
    for inner in path.read_text(errors="replace").splitlines():
        _follow(path.parent, inner, files)


@lru_cache(maxsize=None)
def _model_hash(library, corner):
    kit = Kit("", library)
    digest = hashlib.sha256()
    for path in kit.section_files(corner):
        digest.update(os.path.relpath(path, library.parents[2]).encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


@lru_cache(maxsize=None)
def ngspice_version():
    if not shutil.which("ngspice"):
        raise KitError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise KitError(f"ngspice --version printed no version: {result.stdout.strip()[:200]}")
    return match.group(1)
