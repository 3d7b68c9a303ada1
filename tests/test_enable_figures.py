"""The enable testbench on stand-ins whose outputs settle at known times after each enable."""

import pytest

from benchrun import ROOT, run_bench

CASES = ROOT / "tests/cases"


def figures_of(case, folder):
    code, figures = run_bench("enable", CASES / f"{case}.spice", folder, kit=False)
    assert code == 0
    return {name: float(value) for name, value in figures.items()}


# settle_high_us, settle_low_us, settle_first_us, settle_second_us, settle_us
KNOWN = {
    "enable_high_first": (3.2, 2.0, 3.2, 1.2, 3.2),
    "enable_low_second": (1.5, 3.6, 2.0, 3.6, 3.6),
}
NAMES = ("settle_high_us", "settle_low_us", "settle_first_us", "settle_second_us", "settle_us")


@pytest.mark.parametrize("case", KNOWN)
def test_worst_pad_state_and_enable(tmp_path, case):
    figures = figures_of(case, tmp_path)
    for name, expected in zip(NAMES, KNOWN[case]):
        assert figures[name] == pytest.approx(expected, abs=0.03), name
    assert figures["glitches"] == 0


def test_pulses_at_second_enable_are_counted(tmp_path):
    figures = figures_of("enable_glitch", tmp_path)
    assert figures["glitches_first"] == 0
    assert figures["glitches_second"] == 2
    assert figures["glitches"] == 2
    assert figures["settle_low_us"] == pytest.approx(2.0, abs=0.03)


def test_pulse_at_first_enable_is_counted(tmp_path):
    figures = figures_of("enable_glitch_first", tmp_path)
    assert figures["glitches_first"] == 1
    assert figures["glitches_second"] == 0
    assert figures["glitches"] == 1
    assert figures["settle_us"] == pytest.approx(1.0, abs=0.03)


def test_clamped_outputs_never_settle(tmp_path):
    figures = figures_of("enable_stuck", tmp_path)
    assert figures["settle_us"] > 15


@pytest.mark.parametrize("case", ["garbled_enable", "no_such_case"])
def test_broken_input_fails(tmp_path, case):
    code, figures = run_bench("enable", CASES / f"{case}.spice", tmp_path, kit=False)
    assert code != 0
    assert "settle_us" not in figures
