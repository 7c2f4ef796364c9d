import json
import subprocess
import sys
from pathlib import Path

import pytest

from artsize.cli import InputError, run

ROOT = Path(__file__).resolve().parent.parent
GARBLED = '{"devices": {"M1": {"type": "nfet_01v8_lvt", "w": twelve'


@pytest.mark.parametrize("command", [
    ["layout.ota_input_pair"],
    ["layout.ota_compensation"],
    ["artsize.netlist", "design/ota/ota_input_pair.sch"],
])
def test_garbled_sizes_give_one_error_line(command, tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(GARBLED)
    with pytest.raises(json.JSONDecodeError) as decode:
        json.loads(GARBLED)
    run = subprocess.run([sys.executable, "-m", *command, "--sizes", str(sizes), "--out", str(tmp_path / "out")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr == f"error: {sizes}: not valid JSON ({decode.value})\n"
    assert not (tmp_path / "out").exists()


def test_error_spanning_lines_is_printed_on_one(capsys):
    def main(argv):
        raise InputError("first line\n  second line")

    assert run(main) == 2
    assert capsys.readouterr().err == "error: first line second line\n"


def test_other_errors_are_not_caught():
    def main(argv):
        raise KeyError("internal")

    with pytest.raises(KeyError):
        run(main)
