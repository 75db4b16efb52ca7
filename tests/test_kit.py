import pytest

from halbit import kit

# sigma of the kit's delvto draw with its full size factor, from the kit's model files
# (nfet_01v8 3.356 mV um with the factor inside delvto, pfet_01v8 5.856 mV um without)
KNOWN_SIGMA = [
    ("sky130_fd_pr__nfet_01v8", 0.15, 0.42, 55.4e-3),
    ("sky130_fd_pr__nfet_01v8", 0.15, 0.84, 24.3e-3),
    ("sky130_fd_pr__pfet_01v8", 0.15, 0.42, 23.3e-3),
]


@pytest.mark.parametrize("model, l, w, sigma", KNOWN_SIGMA)
def test_mismatch_sigma_from_the_kit_expression(model, l, w, sigma):
    header = kit.kit_header("tt")
    assert kit.mismatch_sigma(header, model, l, w) == pytest.approx(sigma, abs=0.1e-3)


def test_sigma_does_not_depend_on_the_corner():
    typical = kit.mismatch_sigma(kit.kit_header("tt"), "sky130_fd_pr__nfet_01v8", 0.3, 1.0)
    slow = kit.mismatch_sigma(kit.kit_header("ss"), "sky130_fd_pr__nfet_01v8", 0.3, 1.0)
    assert slow == pytest.approx(typical, rel=1e-9)


def test_mismatch_switch():
    header = kit.kit_header("tt", mismatch=True)
    assert kit.mismatch_on(header)
    off = kit.mismatch_off(header)
    assert not kit.mismatch_on(off)
    assert ".param MC_MM_SWITCH=0" in off
    with pytest.raises(kit.KitError, match="MC_MM_SWITCH"):
        kit.mismatch_off(".lib /somewhere/sky130.lib.spice tt_mm\n")


def test_unknown_model_or_missing_kit_file_fails():
    header = kit.kit_header("tt")
    with pytest.raises(kit.KitError, match="no subckt"):
        kit.mismatch_sigma(header, "sky130_fd_pr__nfet_nokit", 0.15, 0.42)
    with pytest.raises(kit.KitError, match="does not include"):
        kit.mismatch_sigma(".temp 27\n", "sky130_fd_pr__nfet_01v8", 0.15, 0.42)
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit.kit_header("nokit")
