import pytest

from wstrip import noise
from wstrip.measure import MeasurementError


def contributions():
    return {
        "onoise_total_rshot_thermal": 4.0,
        "onoise_total_n.xdut.xcsa.xmf.nsg13_lv_nmos_flicker": 1.0,
        "onoise_total_n.xdut.xcsa.xmz17.nsg13_lv_nmos_idid": 0.5,
        "onoise_total_n.xdut.xcsa.xmi3.nsg13_lv_pmos_idid": 2.0,
        "onoise_total_n.xdut.xcsa.xmid1.nsg13_lv_pmos_idid": 0.25,
        "onoise_total_n.xdut.xshaper.xota.xma.nsg13_lv_nmos_flicker": 3.0,
        "onoise_total_n.xdut.xshaper.xgmd2.xcell.xmload1.nsg13_lv_pmos_flicker": 8.0,
        "onoise_total_n.xdut.xshaper.xgmi1.xcell.xm1.nsg13_lv_nmos_idid": 6.0,
        "onoise_total_n.xdut.xshaper.xgmf.xcell.xm2.nsg13_lv_nmos_idid": 1.5,
        "onoise_total_n.xdut.xtcdac.xm4.nsg13_lv_nmos_idid": 0.125,
        "onoise_total_r.xdut.xcsa.xcfl.r1_thermal": 0.75,
        "onoise_total_n.xdut.xshaper.xgmd1.xcell.xrb.nr1_body thermal noise": 2.0,
    }


def test_paths_of_each_kind_of_name():
    assert noise.source_path("onoise_total_rshot_thermal") == ["rshot"]
    assert noise.source_path("onoise_total_n.xdut.xcsa.xmf.nsg13_lv_nmos_flicker") == ["xcsa", "xmf"]
    assert noise.source_path("onoise_total_r.xdut.xcsa.xcfl.r1_thermal") == ["xcsa", "xcfl"]
    assert noise.source_path("onoise_total_n.xdut.xshaper.xgmd1.xcell.xrb.nr1_body thermal noise") == [
        "xshaper", "xgmd1", "xcell", "xrb"]


def test_known_budget():
    power = noise.budget(contributions(), 29.125)
    assert power == {
        "leakage_reset": 5.5,
        "input": 2.0,
        "csa_bias_cr_amp": 0.25 + 3.0 + 0.75,
        "gm_d": 10.0,
        "gm_i_gm_f": 7.5,
        "rest": 0.125,
    }


def test_dummy_input_finger_is_not_the_input_device():
    assert noise.group(["xcsa", "xmid1"]) == "csa_bias_cr_amp"
    assert noise.group(["xcsa", "xmi20"]) == "input"


def test_lost_contribution_fails():
    partial = contributions()
    del partial["onoise_total_n.xdut.xshaper.xgmd2.xcell.xmload1.nsg13_lv_pmos_flicker"]
    with pytest.raises(MeasurementError):
        noise.budget(partial, 29.125)


def test_total_counted_twice_fails():
    with pytest.raises(MeasurementError):
        noise.budget(contributions(), 29.125 / 2)


def test_garbled_or_missing_input_fails():
    with pytest.raises(MeasurementError):
        noise.budget({}, 1.0)
    with pytest.raises(MeasurementError):
        noise.budget({"onoise_total_n.xdut.xcsa.xmf.x": float("nan")}, 1.0)
    with pytest.raises(MeasurementError):
        noise.source_path("inoise_total_rshot")
    with pytest.raises(MeasurementError):
        noise.source_path("onoise_total_n.xdut.")


def test_device_totals_are_not_counted_again():
    parts = contributions()
    parts["onoise_total_rshot"] = 4.0
    parts["onoise_total_n.xdut.xcsa.xmf.nsg13_lv_nmos "] = 1.0
    assert noise.budget(parts, 29.125) == noise.budget(contributions(), 29.125)


EXTRACTED = """* csa, extracted by Magic
.subckt csa IN OUT IPZ VINR IBCSA VDD VSS
X0 fold IN VDD VDD sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u
X1 VDD VDD fold VDD sg13_lv_pmos w=10u l=0.5u
X2 IPZ vg OUT VSS sg13_lv_nmos w=6u l=10u
X3 OUT vg IN VSS sg13_lv_nmos w=6u l=10u
X4 IN IN OUT VDD sg13_lv_pmos w=0.15u l=20u
X5 sb0 VSS VSS rppd l=78u w=0.5u
.ends csa
* shaper, extracted by Magic
.subckt shaper IPZ VINR VREF ITC IFIX SHOUT VDD VSS
X0 net_1 V1 net_2 VSS sg13_lv_nmos w=5u l=4u
X7 IPZ VREF net_3 VSS sg13_lv_nmos w=5u l=4u
X8 net_2 net_4 net_5 VSS sg13_lv_nmos w=4.2u l=20u
X9 net_3 net_4 net_5 VSS sg13_lv_nmos w=4.2u l=20u
X6 net_4 net_6 VSS rhigh w=0.5u l=120u
X1 SHOUT VREF xgmi3_S2 VSS sg13_lv_nmos w=5u l=4u
X10 net_7 V1 net_8 VSS sg13_lv_nmos w=5u l=4u
X11 net_8 net_9 net_10 VSS sg13_lv_nmos w=4.2u l=20u
X15 xgmi3_S2 net_9 net_10 VSS sg13_lv_nmos w=4.2u l=20u
X2 xgmf_D1 VREF xgmf_S1 VSS sg13_lv_nmos w=5u l=4u
X12 SHOUT SHOUT xgmf_S2 VSS sg13_lv_nmos w=5u l=4u
X13 xgmf_S1 xgmf_G xgmf_M VSS sg13_lv_nmos w=4.2u l=20u
X14 xgmf_S2 xgmf_G xgmf_M VSS sg13_lv_nmos w=4.2u l=20u
X3 xota_A IPZ xota_T VSS sg13_lv_nmos w=10u l=2u
X4 V1 IPZ cap_cmim w=25.82u l=25.82u
X5 xholder_H xholder_X cap_cmim w=57.7u l=57.7u
.ends shaper
"""


def test_extracted_groups_by_nets():
    groups = noise.extracted_groups(EXTRACTED)
    assert groups[("xcsa", "x0")] == "input"
    assert groups[("xcsa", "x1")] == "csa_bias_cr_amp"
    assert groups[("xcsa", "x2")] == "leakage_reset"
    assert groups[("xcsa", "x3")] == "leakage_reset"
    assert groups[("xcsa", "x4")] == "csa_bias_cr_amp"
    assert groups[("xcsa", "x5")] == "csa_bias_cr_amp"
    for device in ("x0", "x7", "x8", "x9", "x6"):
        assert groups[("xshaper", device)] == "gm_d"
    for device in ("x1", "x10", "x11", "x15", "x2", "x12", "x13", "x14"):
        assert groups[("xshaper", device)] == "gm_i_gm_f"
    assert groups[("xshaper", "x3")] == "csa_bias_cr_amp"
    assert groups[("xshaper", "x4")] == "rest"
    assert groups[("xshaper", "x5")] == "rest"


def test_extracted_groups_in_the_budget():
    extracted = noise.extracted_groups(EXTRACTED)
    parts = {
        "onoise_total_n.xdut.xcsa.x0.nsg13_lv_pmos_flicker": 2.0,
        "onoise_total_n.xdut.xcsa.x3.nsg13_lv_nmos_idid": 1.0,
        "onoise_total_n.xdut.xshaper.x0.nsg13_lv_nmos_idid": 4.0,
        "onoise_total_n.xdut.xshaper.x1.nsg13_lv_nmos_idid": 8.0,
    }
    power = noise.budget(parts, 15.0, extracted)
    assert power["input"] == 2.0 and power["leakage_reset"] == 1.0
    assert power["gm_d"] == 4.0 and power["gm_i_gm_f"] == 8.0
    # without the map the numbered devices fall to the bias and the rest
    plain = noise.budget(parts, 15.0)
    assert plain["input"] == 0.0 and plain["rest"] == 12.0


def test_schematic_instances_keep_their_names():
    schematic = """.subckt shaper IPZ VINR VREF ITC IFIX SHOUT VDD VSS
xgmd1 V1 VREF IPZ NB ITC VDD VSS shaper_gm
xc2_1 V1 IPZ cap_cmim w=25.82u l=25.82u
.ends shaper
.subckt shaper_gm INP INN OUT NB PB VDD VSS
xm1 D1 INP S1 VSS sg13_lv_nmos w=10u l=4u ng=2
.ends shaper_gm
"""
    groups = noise.extracted_groups(schematic)
    assert ("xshaper", "xgmd1") not in groups
    assert noise.group(["xshaper", "xgmd1", "xcell", "xm1"], groups) == "gm_d"


def test_extracted_garbled_line_fails():
    with pytest.raises(MeasurementError):
        noise.extracted_groups(".subckt csa IN OUT\nX0 w=1u\n.ends csa\n")
