import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gistel import skew  # noqa: E402

OUTPUT = """top fs_cold gain=0.0 vdd=1.98: gain_db=20.026, code_held=19, code_error=0
top fs_cold gain=1.0 vdd=1.98: gain_db=25.95, code_held=0, code_error=51
top fs_cold gain=0.0 vdd=1.62: gain_db=19.97, code_held=19, code_error=0
top fs_cold gain=1.0 vdd=1.62: gain_db=25.96, code_held=51, code_error=0
top sf_cold gain=1.0 vdd=1.62: gain_db=1, code_held=63, code_error=12
Not a sign-off. Schematic of gain_switch
"""


def test_each_line_is_read_by_its_parameters():
    found = skew.figures(OUTPUT, "top", "fs_cold")
    assert len(found) == 4
    high = found[(("gain", 1.0), ("vdd", 1.98))]
    assert high["code_held"]["low"] == 0 and high["code_error"]["low"] == 51
    low = found[(("gain", 0.0), ("vdd", 1.62))]
    assert low["gain_db"]["low"] == pytest.approx(19.97)


def test_sampled_figures_keep_their_spread():
    found = skew.figures("op sf_hot mismatch: offset_mv=-4.5..3.2(sigma 2.07), vicm_error_mv=16.24\n", "op", "sf_hot")
    offset = found[()]["offset_mv"]
    assert (offset["low"], offset["high"], offset["sigma"]) == (-4.5, 3.2, 2.07)
    assert skew.summary("offset_mv", offset) == {"offset_sigma_mv": 2.07, "offset_worst_mv": 4.5}


def test_the_sweep_sets_the_count_of_lines():
    assert skew.expected(["--at", "gain=0,1", "--at", "vdd=1.62,1.98"]) == 4
    assert skew.expected(["--samples", "30"]) == 1


def test_setting_names_gain_and_code():
    assert skew.setting({"gain": 1.0, "code": 31.0, "vdd": 1.62}) == "26dB code 31"
    assert skew.setting({}) == "20dB"


@pytest.mark.parametrize("output", [
    "",
    "top fs_hot gain=1.0: code_held=51\n",
    "top fs_cold gain1.0: code_held=51\n",
    "top fs_cold gain=1.0: code_held=51\ntop fs_cold gain=1.0: code_held=51\n",
])
def test_missing_garbled_or_repeated_lines_fail(output):
    with pytest.raises(RuntimeError):
        skew.figures(output, "top", "fs_cold")


def test_a_figure_that_was_not_printed_fails():
    with pytest.raises(RuntimeError):
        skew.summary("code_held", None)
