import pytest

from ivdex import tech, template


def test_rule_in_nanometres():
    assert tech.rule("licon.14") == 190
    assert tech.rule("li.6") == 56100


def test_unknown_rule_and_layer_fail():
    with pytest.raises(tech.TechError, match="no rule"):
        tech.rule("licon.99")
    with pytest.raises(tech.TechError, match="no layer"):
        tech.layer("met9")


def test_off_grid_value_fails():
    assert tech.nm(0.005) == 5
    with pytest.raises(tech.TechError, match="grid"):
        tech.nm(0.0025)


def test_wrong_kit_name_fails():
    assert tech.check_kit("sky130A") == "sky130A"
    with pytest.raises(tech.TechError, match="nokit"):
        tech.check_kit("nokit")


def test_channel_holds_a_poly_contact():
    # licon.14 above the n band, licon.9 below psdm, which lies psdm.5a below the p band
    assert template.CHANNEL[1] - template.CHANNEL[0] == 600
    assert template.GATE_CONTACT_Y0 - template.NBAND[1] == tech.rule("licon.14")
    assert template.PSDM_BOTTOM - template.GATE_CONTACT_Y1 >= tech.rule("licon.9")
    assert template.PBAND[0] - template.PSDM_BOTTOM == tech.rule("psdm.5a")


def test_row_is_whole_tracks():
    assert template.ROW_HEIGHT == 7 * 340
    assert all((y - 170) % 340 == 0 for y in template.MET1_TRACKS)


def test_width_must_be_whole_sites():
    assert template.new_cell("x", 2).width == 920
    with pytest.raises(template.TemplateError, match="whole number of sites"):
        template.new_cell("x", 2.5)
    with pytest.raises(template.TemplateError):
        template.new_cell("x", 0)


def test_tap_implants_keep_their_spacing_to_logic_implants():
    assert template.TAP_NSDM_BOTTOM - template.NSDM_TOP == tech.rule("nsdm.1")
    assert template.PSDM_BOTTOM - template.TAP_PSDM_TOP == tech.rule("psdm.1")


def test_channel_width_limit_for_a_poly_contact():
    # 0.19 (licon.14) + 0.17 + 0.11 (licon.9) + 0.125 (psdm.5a) = 0.595 um
    assert template.channel_holds_contact(790, 1385)
    assert not template.channel_holds_contact(790, 1380)
    assert not template.channel_holds_contact(850, 1370)   # the first plan's 0.52 um channel


def test_contact_row_pad_clears_both_bands():
    from ivdex.router import grid
    for tall in (True, False):
        pad = grid.contact_shapes([], 600, template.GATE_CONTACT_Y0, tall, True)[0]
        assert pad.y0 - template.CHANNEL[0] >= tech.rule("poly.4")
        assert template.CHANNEL[1] - pad.y1 >= tech.rule("poly.4")
