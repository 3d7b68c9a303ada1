"""The hysteresis testbench on stand-ins whose outputs switch at known pad levels."""

import pytest

from benchrun import ROOT, run_bench

CASES = ROOT / "tests/cases"


def test_known_points(tmp_path):
    code, figures = run_bench("hysteresis", CASES / "ideal_schmitt.spice", tmp_path, kit=False)
    assert code == 0
    assert float(figures["utp_mv"]) == pytest.approx(260, abs=0.5)
    assert float(figures["ltp_mv"]) == pytest.approx(170, abs=0.5)
    assert float(figures["width_mv"]) == pytest.approx(90, abs=0.5)
    assert float(figures["offset_mv"]) == pytest.approx(15, abs=0.5)
    assert float(figures["correct"]) == 1


@pytest.mark.parametrize("case", ["chatter_schmitt", "overlap_schmitt"])
def test_bad_outputs_are_not_correct(tmp_path, case):
    code, figures = run_bench("hysteresis", CASES / f"{case}.spice", tmp_path, kit=False)
    assert code == 0
    assert float(figures["correct"]) == 0


@pytest.mark.parametrize("case", ["garbled_schmitt", "no_such_case"])
def test_broken_input_fails(tmp_path, case):
    code, figures = run_bench("hysteresis", CASES / f"{case}.spice", tmp_path, kit=False)
    assert code != 0
    assert "correct" not in figures
