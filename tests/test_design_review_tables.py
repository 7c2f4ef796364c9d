"""The table cases of design review findings 4 and 11, on the tables that CI builds."""

import pytest

from artsize.devices import DEVICES
from artsize.lookup import OutOfTableError, lookup, table


@pytest.mark.parametrize("corner, temp", [("ff", 85), ("ss", 0)])
@pytest.mark.parametrize("length", [length / 1000 for length in DEVICES["nfet_03v3_nvt"].table_lengths])
def test_native_device_spans_gm_id_8_to_16(corner, temp, length):
    """A sweep from Vgs = 0 has no point at gm/ID 8 or above at ff, 85 C, so the native tables start at -0.6 V."""
    nodes, curve = table("nfet_03v3_nvt", corner, temp).gm_id_range(length, 0.3, 0.0)
    assert curve[-1] <= 8 and curve[0] >= 16
    for gm_id in (8, 16):
        vgs = lookup("nfet_03v3_nvt", "VGS", gm_id=gm_id, l=length, vds=0.3, vsb=0.0, corner=corner, temp=temp)
        assert nodes[0] <= vgs <= nodes[-1]
    assert nodes[0] < 0


def test_native_sweep_from_zero_would_miss_gm_id_8_at_ff_hot():
    nodes, curve = table("nfet_03v3_nvt", "ff", 85).gm_id_range(0.5, 0.3, 0.0)
    assert max(value for vgs, value in zip(nodes, curve) if vgs >= 0) < 8


def test_pmos_cascode_with_well_at_supply():
    """A PMOS cascode with its well at VDD sits at a body bias past the old table's 0.6 V."""
    gain = lookup("pfet_01v8_lvt", "GM_GDS", gm_id=12, l=0.5, vds=0.3, vsb=1.2, corner="tt", temp=27)
    vgs = lookup("pfet_01v8_lvt", "VGS", gm_id=12, l=0.5, vds=0.3, vsb=1.2, corner="tt", temp=27)
    assert 5 < gain < 200
    assert vgs > lookup("pfet_01v8_lvt", "VGS", gm_id=12, l=0.5, vds=0.3, vsb=0.0, corner="tt", temp=27)


def test_switch_in_triode_at_20_mv():
    """The input switch at 20 mV across it, with its source at up to 1.25 V above the substrate."""
    arguments = dict(vgs=1.5 - 0.7, l=0.35, vds=0.02, vsb=0.7, corner="tt", temp=27)
    conductance = lookup("nfet_01v8_lvt", "GDS", **arguments)
    current = lookup("nfet_01v8_lvt", "ID", **arguments)
    # Deep in triode the channel conductance is close to I / Vds.
    assert conductance == pytest.approx(current / 0.02, rel=0.1)
    assert lookup("nfet_01v8_lvt", "GDS", vgs=0.35, l=0.35, vds=0.02, vsb=1.25) > 0


def test_old_body_bias_limit_is_gone():
    assert table("pfet_01v8_lvt").axes["VSB"][-1] == pytest.approx(1.6)
    with pytest.raises(OutOfTableError):
        lookup("pfet_01v8_lvt", "GM_GDS", gm_id=12, l=0.5, vds=0.3, vsb=1.61)
