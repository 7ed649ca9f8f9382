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
