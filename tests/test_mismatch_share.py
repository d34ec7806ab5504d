"""Tests of the netlist edit that leaves one device group's mismatch on."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch_share  # noqa: E402

NETLIST = """* test
.subckt bod_bandgap_amp vdd vss inp inn out nbias
XM1 load inp tail vss sg13_lv_nmos w=8u l=4u $ pair
XM3 load load vdd vdd sg13_lv_pmos w=1.75u l=5u
XCW1 load vss cparasitic c=10f
.ends bod_bandgap_amp
.subckt bod_bandgap_core vdd vss gate a b vref ibias ready nbias
XMA1 a gate vdd vdd sg13_lv_pmos w=1u l=20u
XR1 b c vss rhigh w=0.5u l=292u
XQS1 conduct a vss vss npn13G2 Nx=1 selft=0
.ends bod_bandgap_core
"""


def quiet(group):
    lines = mismatch_share.quiet_netlist(NETLIST, "bod_bandgap.spice", group).splitlines()
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_only_the_group_keeps_its_mismatch():
    print("checking that only the amplifier pair keeps its mismatch")
    lines = quiet("amplifier pair")
    assert lines["XM1"] == "XM1 load inp tail vss sg13_lv_nmos w=8u l=4u $ pair"
    for name in ("XM3", "XMA1", "XR1", "XQS1"):
        assert lines[name].endswith(" mm_ok=0"), name
    assert "mm_ok" not in lines["XCW1"]


def test_rest_keeps_only_devices_of_no_group():
    print("checking that the rest group keeps the start-up device alone")
    lines = quiet("rest")
    assert "mm_ok" not in lines["XQS1"]
    for name in ("XM1", "XM3", "XMA1", "XR1"):
        assert "mm_ok=0" in lines[name], name


def test_all_keeps_every_draw():
    print("checking that the group all changes nothing")
    assert all("mm_ok" not in line for line in quiet("all").values())


def test_mirror_and_resistor_groups_in_both_orders():
    print("checking the mirror and resistor groups against each other")
    mirror, resistors = quiet("mirror"), quiet("reference resistors")
    assert "mm_ok" not in mirror["XMA1"] and mirror["XR1"].endswith("mm_ok=0")
    assert "mm_ok" not in resistors["XR1"] and resistors["XMA1"].endswith("mm_ok=0")
