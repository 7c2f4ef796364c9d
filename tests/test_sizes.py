from pathlib import Path

import pytest

from artsize.circuit import Size, SizeError, load_sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/sizes"


def test_good_file_loads():
    devices = load_sizes(CASES / "good.json")
    assert devices["M1"] == Size("nfet_01v8_lvt", 0.5, 8, 1, 12.0)
    assert devices["M1"].finger_width == 1.5
    assert devices["Cc"] == Size("cap_mim_m3_1", 8.52, 1, 4, 8.52)
    assert devices["Rz"].l == 4.2


def test_design_sizes_load():
    devices = load_sizes(ROOT / "design/ota/sizes.json")
    assert {"M1", "M2", "MD", "Cc", "Rz", "M12", "MC1", "MB1", "MR1N"} <= set(devices)
    for name, device in devices.items():
        if device.type.startswith(("nfet", "pfet")):
            assert device.finger_width == 1.5, name


@pytest.mark.parametrize("case", ["lvt_at_minimum", "nvt_at_minimum"])
def test_length_at_minimum_passes(case):
    load_sizes(CASES / f"{case}.json")


@pytest.mark.parametrize("case, words", [
    ("missing", ["cannot read"]),
    ("garbled", ["not valid JSON"]),
    ("no_devices", ["devices"]),
    ("empty_devices", ["devices", "empty"]),
    ("entry_not_object", ["device M1", "not an object"]),
    ("missing_field", ["device M1", "field l", "missing"]),
    ("missing_type", ["device M1", "field type", "missing"]),
    ("mos_missing_nf", ["device M1", "field nf", "missing"]),
    ("non_numeric", ["device M1", "field w", "not a number"]),
    ("boolean", ["device M1", "field m", "not an integer"]),
    ("negative", ["device M1", "field w", "not a positive number"]),
    ("zero_multiplier", ["device Cc", "field m", "not a positive integer"]),
    ("non_integer_nf", ["device M1", "field nf", "not an integer"]),
    ("unknown_type", ["device M1", "field type", "nokit_nfet"]),
    ("resistor_width", ["device Rz", "field w", "res_high_po_0p69"]),
    ("lvt_below_minimum", ["device M1", "field l", "0.349", "0.35"]),
    ("pfet_below_minimum", ["device M4", "field l", "0.349", "0.35"]),
    ("nvt_below_minimum", ["device MN", "field l", "0.499", "0.5"]),
])
def test_bad_file_fails(case, words):
    path = CASES / f"{case}.json"
    with pytest.raises(SizeError) as error:
        load_sizes(path)
    message = str(error.value)
    assert str(path) in message
    for word in words:
        assert word in message
