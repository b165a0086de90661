import pytest

from meas import summary

PU = ("power_up tt temp=27.0: vref_v=0.49915..0.49915, iref_ua=0.99584, idd_ua=6.6054, started=1\n"
      "power_up tt temp=-20.0: vref_v=0.49344, iref_ua=0.99318, idd_ua=6.5, started=1\n")
TC_BY_CODE = {0: 210.0, 1: 160.0, 2: 69.2, 3: 78.1, 4: 96.7, 5: 133.9, 6: 174.6, 7: 219.3}


def tempco_lines(tc_by_code=TC_BY_CODE):
    return "".join(f"tempco tt only_code={code}.0: vref_tc_ppm={tc}, iref_tc_ppm={200 + code}, best_code={code}, "
                   f"vref_tc_code{code}_ppm={tc}, running=1\n" for code, tc in tc_by_code.items())


TC = tempco_lines()


def test_reads_the_27_c_line_and_the_best_of_the_one_code_runs():
    got = summary.summary(PU, TC)
    assert got["vref_v"] == pytest.approx(0.49915)
    assert got["iref_ua"] == pytest.approx(0.99584)
    assert got["best_code"] == 2
    assert got["vref_tc_ppm"] == pytest.approx(69.2)
    assert got["iref_tc_ppm"] == pytest.approx(202)


@pytest.mark.parametrize("low, high", [(3, 6), (6, 3)])
def test_best_code_is_the_lowest_tc_in_either_order(low, high):
    tcs = dict(TC_BY_CODE)
    tcs[low], tcs[high] = 50.0, 51.0
    assert summary.summary(PU, tempco_lines(tcs))["best_code"] == low


def test_tie_goes_to_the_lower_code():
    tcs = dict(TC_BY_CODE)
    tcs[2] = tcs[6] = 40.0
    assert summary.summary(PU, tempco_lines(tcs))["best_code"] == 2


def test_missing_line_fails():
    with pytest.raises(ValueError):
        summary.summary("", TC)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        summary.summary(PU, "".join(l + "\n" for l in TC.splitlines() if "only_code=5.0" not in l))


def test_code_run_twice_fails():
    with pytest.raises(ValueError):
        summary.summary(PU, TC + TC.splitlines()[0] + "\n")


def test_run_that_names_another_code_fails():
    with pytest.raises(ValueError):
        summary.summary(PU, TC.replace("best_code=4", "best_code=3"))


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        summary.summary(PU, TC.replace("iref_tc_ppm=203, ", ""))


def test_garbled_item_fails():
    with pytest.raises(ValueError):
        summary.summary(PU, TC.replace("vref_tc_ppm=69.2", "vref_tc_ppm 69.2"))


def test_two_27_c_lines_fail():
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
