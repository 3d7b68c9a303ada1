"""Readers, counters and deck edits of the model record script on inputs with known answers."""

import sys

import numpy as np
import pytest

from benchrun import ROOT

sys.path.insert(0, str(ROOT / "char"))
import record  # noqa: E402

CASES = ROOT / "tests/cases"


# readers

def test_switching_points_known():
    utp, ltp = record.switching_points((CASES / "record_loop.log").read_text())
    assert utp == pytest.approx(0.292212)
    assert ltp == pytest.approx(0.130719)


@pytest.mark.parametrize("case", ["record_loop_stuck.log", "record_loop_garbled.log",
                                  "record_noise.log"])
def test_switching_points_bad_fail(case):
    with pytest.raises(record.RecordError):
        record.switching_points((CASES / case).read_text())


def test_switching_points_swapped_fail():
    with pytest.raises(record.RecordError):
        record.switching_points("utp = 0.1307\nltp = 0.2922\n")


def test_noise_figures_known():
    figures = record.read_figures((CASES / "record_noise.log").read_text(),
                                  ["xn_op", "inoise_band", "gain", "inoise_wide"])
    assert figures == {"xn_op": pytest.approx(0.3727914), "inoise_band": pytest.approx(2.99e-4),
                       "gain": pytest.approx(1.467112), "inoise_wide": pytest.approx(7.78e-4)}


@pytest.mark.parametrize("text", [(CASES / "record_noise_garbled.log").read_text(),
                                  "xn_op = 0.37\ninoise_band = nan\ngain = 1\ninoise_wide = 1\n",
                                  "xn_op = 0.37\ngain = 1\ninoise_wide = 1\n"])
def test_noise_figures_bad_fail(text):
    with pytest.raises(record.RecordError):
        record.read_figures(text, ["xn_op", "inoise_band", "gain", "inoise_wide"])


def test_wave_known():
    time, xn = record.read_wave(CASES / "record_xn.txt", 400e-6)
    assert len(time) == 13
    assert time[6] == pytest.approx(110e-6)
    assert xn[2] == pytest.approx(0.195)


def test_wave_short_fail():
    with pytest.raises(record.RecordError):
        record.read_wave(CASES / "record_xn.txt", 500e-6)


@pytest.mark.parametrize("case", ["record_xn_garbled.txt", "record_loop.log", "no_such_wave.txt"])
def test_wave_bad_fail(case):
    with pytest.raises(record.RecordError):
        record.read_wave(CASES / case, 400e-6)


# measurements

def test_centre_and_width_known():
    offset, width = record.centre_and_width(0.292212, 0.130719, 0.2)
    assert offset == pytest.approx(11.4655, abs=1e-3)
    assert width == pytest.approx(161.493, abs=1e-3)
    offset, _ = record.centre_and_width(0.3198, 0.1621, 0.25)
    assert offset == pytest.approx(-9.05, abs=1e-3)


def test_ramp_crossings_known():
    crossings = record.ramp_crossings(0.1, 0.3, 0.25, 0.15, 200e-6, 2)
    assert crossings == pytest.approx([75e-6, 175e-6, 275e-6, 375e-6])


@pytest.mark.parametrize("points", [(0.15, 0.25), (0.35, 0.15), (0.25, 0.05)])
def test_ramp_crossings_outside_fail(points):
    with pytest.raises(record.RecordError):
        record.ramp_crossings(0.1, 0.3, *points, 200e-6, 2)


def test_toggles_known():
    time, xn = record.read_wave(CASES / "record_xn.txt", 400e-6)

    # the dip to 195 mV stays inside the counting band
    times = record.toggle_times(time, xn, 0.19, 0.21)
    assert times == pytest.approx([30e-6, 110e-6, 115e-6, 120e-6, 330e-6])

    # one toggle before the first crossing, two extra after it, two crossings without one
    result = record.tally(times, [75e-6, 175e-6, 275e-6, 375e-6])
    assert {key: result[key] for key in ("crossings", "toggles", "false", "missed")} == {
        "crossings": 4, "toggles": 5, "false": 3, "missed": 2}
    assert result["delay_up"] == pytest.approx(45e-6)


def test_tally_clean_delays():
    result = record.tally([80e-6, 190e-6, 280e-6, 390e-6], [75e-6, 175e-6, 275e-6, 375e-6])
    assert result == {"crossings": 4, "toggles": 4, "false": 0, "missed": 0,
                      "delay_up": pytest.approx(5e-6), "delay_down": pytest.approx(15e-6)}


def test_toggles_without_band_see_the_dip():
    time, xn = record.read_wave(CASES / "record_xn.txt", 400e-6)
    assert len(record.toggle_times(time, xn, 0.199, 0.2)) == 7


def test_toggles_stuck_fail():
    with pytest.raises(record.RecordError):
        record.toggle_times(np.arange(4.0), np.full(4, 0.2), 0.19, 0.21)
    with pytest.raises(record.RecordError):
        record.toggle_times(np.arange(4.0), np.zeros(4), 0.21, 0.19)


def test_tally_without_crossings_fail():
    with pytest.raises(record.RecordError):
        record.tally([30e-6], [75e-6])
    with pytest.raises(record.RecordError):
        record.tally([30e-6], [175e-6, 75e-6])


# decks

def test_set_ref_one_line():
    deck = (CASES / "record_model.sp").read_text()
    edited = record.set_ref(deck, 0.155)
    assert "vrefsrc refsrc 0 0.155" in edited.splitlines()
    assert "vrefsrc refsrc 0 0.2" not in edited
    assert len(edited.splitlines()) == len(deck.splitlines())


def test_set_ref_missing_or_twice_fail():
    deck = (CASES / "record_model.sp").read_text()
    with pytest.raises(record.RecordError):
        record.set_ref(deck.replace("vrefsrc", "vref"), 0.15)
    with pytest.raises(record.RecordError):
        record.set_ref(deck + "vrefsrc refsrc 0 0.3\n", 0.15)


def test_toggle_deck():
    deck = record.toggle_deck((CASES / "record_model.sp").read_text(), 0.11, 0.31, 3e-4, 10, 7)
    lines = deck.splitlines()
    assert "vramp padramp 0 pwl(0 0.11 0.0001 0.31 0.0002 0.11) r=0" in lines
    assert "vnoise padsrc padramp dc 0 trrandom(2 5e-07 0 0.0003 0)" in lines
    assert "setseed 7" in lines
    assert "tran 100n 0.002 0 5e-07" in lines
    assert not any(line.startswith(("vpad ", "meas ")) for line in lines)
    assert lines.index("setseed 7") < lines.index("tran 100n 0.002 0 5e-07")


def test_noise_deck_state_and_silent_resistors():
    core = (CASES / "record_core.sp").read_text()
    high = record.noise_deck(core, 0.2879, 0.4, True).splitlines()
    assert "vpad padsrc 0 dc 0.2879 ac 1" in high
    assert ".nodeset v(xcore.xn)=0.4 v(xcore.xp)=0" in high
    for line in ("rpad padsrc PADI 10k noisy=0", "rref refsrc REF 100k noisy=0",
                 "ren ensrc EN 10k noisy=0"):
        assert line in high
    assert "noise v(xcore.xn) vpad dec 20 1 1e+06" in high
    low = record.noise_deck(core, 0.1362, 0.4, False).splitlines()
    assert ".nodeset v(xcore.xn)=0 v(xcore.xp)=0.4" in low


def test_noise_deck_without_control_fail():
    core = (CASES / "record_core.sp").read_text().replace(".control", "* control")
    with pytest.raises(record.RecordError):
        record.noise_deck(core, 0.2879, 0.4, True)
