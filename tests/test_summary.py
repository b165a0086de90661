import pytest

from meas import summary

PU = ("power_up tt: vref_v=0.49915..0.49915, iref_ua=0.99584, idd_ua=6.6054, started=1\n"
      "power_up tt temp=-20: vref_v=0.49344, iref_ua=0.99318, idd_ua=6.5, started=1\n")
TC = "tempco tt: vref_tc_ppm=69.2, iref_tc_ppm=216.7, best_code=2, running=1\n"


def test_reads_the_plain_tt_line_not_the_temperature_variant():
    got = summary.summary(PU, TC)
    assert got["vref_v"] == pytest.approx(0.49915)
    assert got["iref_ua"] == pytest.approx(0.99584)
    assert got["best_code"] == 2
    assert got["vref_tc_ppm"] == pytest.approx(69.2)


def test_missing_line_fails():
    with pytest.raises(ValueError):
        summary.summary("", TC)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        summary.summary(PU, "tempco tt: vref_tc_ppm=69.2, running=1\n")


def test_garbled_item_fails():
    with pytest.raises(ValueError):
        summary.summary(PU, "tempco tt: vref_tc_ppm 69.2, best_code=2\n")


def test_two_plain_lines_fail():
    with pytest.raises(ValueError):
        summary.summary(PU + PU, TC)


def test_range_of_equal_values_reads_as_one():
    assert summary.number("0.49915..0.49915") == pytest.approx(0.49915)


def test_range_of_different_values_fails():
    with pytest.raises(ValueError):
        summary.number("0.49..0.51")
    with pytest.raises(ValueError):
        summary.number("0.51..0.49")


CELLS = ["scct_core", "ota", "trim", "startup", "enable", "res_bank"]
CLOSING = "Not a sign-off. Schematic of ota, res_bank, trim, startup, enable; runs in build/signoff/x/spec\n"


def test_blocks_split_into_extracted_and_schematic():
    extracted, schematic = summary.blocks(CELLS, PU + CLOSING, TC + CLOSING)
    assert extracted == ["scct_core"]
    assert schematic == ["ota", "trim", "startup", "enable", "res_bank"]


def test_every_block_extracted_when_no_schematic_is_named():
    closing = "Not a sign-off. Runs in build/signoff/x/spec\n"
    extracted, schematic = summary.blocks(CELLS, PU + closing, TC + closing)
    assert extracted == CELLS
    assert schematic == []


def test_missing_closing_line_fails():
    with pytest.raises(ValueError):
        summary.blocks(CELLS, PU, TC + CLOSING)


def test_runs_on_different_schematics_fail():
    other = "Not a sign-off. Schematic of ota, trim; runs in build/signoff/x/spec\n"
    with pytest.raises(ValueError):
        summary.blocks(CELLS, PU + CLOSING, TC + other)


def test_schematic_block_outside_the_configuration_fails():
    stray = "Not a sign-off. Schematic of ota, stray_block; runs in build/signoff/x/spec\n"
    with pytest.raises(ValueError):
        summary.blocks(CELLS, PU + stray, TC + stray)
