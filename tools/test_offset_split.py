import pytest

import offset_split

NETLIST = """* cells
.subckt detector VDD VSS IN OUT VBN VBP
XC1 G IN cap_cmim w=14u l=14u
XM5 OUT G VSS VSS sg13_lv_nmos w=6u l=0.3u
+ ng=2
.ends detector
.subckt diffamp VDD VSS INA INB OUTP OUTN IBIAS
XM1 a INA t VSS sg13_lv_nmos w=4u l=1u mm_ok=1
XR1 OUTP s VSS rppd w=0.5u l=20u b=0
Xota VDD VSS INA INB OUTP OUTN c IBIAS diffamp_ota
.ends diffamp
"""


def test_groups_follow_the_block_names():
    assert offset_split.group_of("detector") == "detector"
    assert offset_split.group_of("core") == "detector"
    assert offset_split.group_of("lobuf_slice") == "lo"
    assert offset_split.group_of("diffamp_ota") == "diffamp"
    assert offset_split.group_of("atrim_steer") == "atrim"
    with pytest.raises(ValueError):
        offset_split.group_of("mixer")


def test_only_the_kept_group_keeps_its_mismatch():
    copy = offset_split.keep_mismatch_of(NETLIST, "detector").splitlines()
    assert "XC1 G IN cap_cmim w=14u l=14u" in copy
    assert "XM5 OUT G VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2" in copy
    assert "XM1 a INA t VSS sg13_lv_nmos w=4u l=1u mm_ok=0" in copy
    assert "XR1 OUTP s VSS rppd w=0.5u l=20u b=0 mm_ok=0" in copy
    assert "Xota VDD VSS INA INB OUTP OUTN c IBIAS diffamp_ota" in copy


def test_each_device_without_mismatch_is_followed_by_its_grounded_twin():
    copy = offset_split.keep_mismatch_of(NETLIST, "diffamp").splitlines()
    first = copy.index("XC1 G IN cap_cmim w=14u l=14u mm_ok=0")
    assert copy[first + 1] == "XC1_twin 0 0 cap_cmim w=14u l=14u"
    second = copy.index("XM5 OUT G VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2 mm_ok=0")
    assert copy[second + 1] == "XM5_twin 0 0 0 0 sg13_lv_nmos w=6u l=0.3u ng=2"
    assert sum("mm_ok=0" in line for line in copy) == 2


def test_the_nominal_copy_has_no_mismatch_left():
    copy = offset_split.keep_mismatch_of(NETLIST, offset_split.NOMINAL).splitlines()
    assert sum("mm_ok=0" in line for line in copy) == 4
    assert sum("_twin" in line for line in copy) == 4


def test_a_device_outside_every_block_or_an_unknown_group_fails():
    with pytest.raises(ValueError):
        offset_split.keep_mismatch_of("XM1 a b c d sg13_lv_nmos w=1u l=1u\n", "bias")
    with pytest.raises(ValueError):
        offset_split.keep_mismatch_of(NETLIST, "mixer")


def test_parts_are_taken_over_the_nominal_offset():
    offsets = {"detector": 0.004, "lo": -0.001, "diffamp": 0.0025, "atrim": 0.0005, "bias": 0.0}
    shares = offset_split.parts(offsets, 0.0005)
    assert shares == pytest.approx({"detector": 0.0035, "lo": -0.0015, "diffamp": 0.002, "atrim": 0.0, "bias": -0.0005})


def test_trimmed_parts_keep_the_total_share_and_sign():
    shares = {"detector": 0.006, "lo": -0.002}
    assert offset_split.trimmed_parts(shares, 0.004, 0.0004) == pytest.approx({"detector": 0.0006, "lo": -0.0002})
    assert offset_split.trimmed_parts(shares, -0.004, 0.0004) == pytest.approx({"detector": -0.0006, "lo": 0.0002})
    with pytest.raises(ValueError):
        offset_split.trimmed_parts(shares, 0.0, 0.0004)
