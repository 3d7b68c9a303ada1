"""The hysteresis testbench on a latch that never switches."""

from benchrun import LIBRARY, ROOT, run_bench


def test_stuck_latch_prints_zero(tmp_path):
    assert LIBRARY.is_file(), f"no kit library at {LIBRARY}"
    code, figures = run_bench("hysteresis", ROOT / "tests/cases/stuck_latch.spice", tmp_path)
    assert code == 0
    assert float(figures["correct"]) == 0
    assert float(figures["utp_mv"]) == -1000
    assert float(figures["ltp_mv"]) == -1000
    assert float(figures["width_mv"]) == 0
    assert float(figures["offset_mv"]) == 400
