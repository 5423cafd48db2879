# ------------------------------------------------------------------------------
# tests/test_kits.py
# Kit lookup and kit data
# ------------------------------------------------------------------------------

import pytest

from willow.kits import KitError, get_kit


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_kit_has_what_the_generators_use(name):
    kit = get_kit(name)
    for kind in ("nmos", "pmos"):
        device = kit.device(kind)
        assert kit.on_grid(device.min_w) and kit.on_grid(device.min_l)
    for layer in ("m1", "via1", "m2", "via2", "m3", "ptap", "ptap_contact", "ntap", "ntap_contact", "nwell"):
        assert kit.layer(layer)
    with pytest.raises(KitError):
        kit.device("nolvt")
    with pytest.raises(KitError):
        kit.layer("nolayer")


def test_sky130_pmos_is_the_lvt_device_at_its_model_length():
    kit = get_kit("sky130")
    assert kit.device("pmos").model == "sky130_fd_pr__pfet_01v8_lvt"
    assert kit.device("pmos").min_l == 350


def test_spice_lengths_carry_the_kit_unit():
    assert get_kit("sky130").spice_length(1500) == "1.5"
    assert get_kit("sg13g2").spice_length(1500) == "1.5u"
