"""The delay testbench on stand-ins whose outputs switch at known delays after the pad."""

import re

import pytest

from benchrun import ROOT, run_bench

CASES = ROOT / "tests/cases"
EDGES = ["rise_p", "rise_n", "fall_p", "fall_n"]


def standin(folder, **delays_us):
    text = (CASES / "delay_outputs.spice").read_text()
    for edge, delay in delays_us.items():
        text, count = re.subn(rf"\b{edge}=\S+", f"{edge}={delay}u", text, count=1)
        assert count == 1, edge
    case = folder / "delay_case.spice"
    case.write_text(text)
    return case


def test_known_delays(tmp_path):
    code, figures = run_bench("delay", CASES / "delay_outputs.spice", tmp_path, kit=False)
    assert code == 0
    assert float(figures["tpd_us"]) == pytest.approx(1.1, abs=0.005)
    assert float(figures["vddg_droop_mv"]) == pytest.approx(10, abs=0.1)


@pytest.mark.parametrize("worst", EDGES)
def test_each_edge_can_be_worst(tmp_path, worst):
    # the others stay apart from each other and from the worst, so a swapped edge shows
    others = iter([0.3, 0.6, 0.9])
    delays = {edge: (1.2 + 0.1 * EDGES.index(worst) if edge == worst else next(others))
              for edge in EDGES}
    code, figures = run_bench("delay", standin(tmp_path, **delays), tmp_path, kit=False)
    assert code == 0
    assert float(figures["tpd_us"]) == pytest.approx(delays[worst], abs=0.005)


def test_stuck_output_is_far_over_the_limit(tmp_path):
    code, figures = run_bench("delay", standin(tmp_path, rise_p=100), tmp_path, kit=False)
    assert code == 0
    assert float(figures["tpd_us"]) >= 1e6


@pytest.mark.parametrize("case", ["truncated_delay", "no_such_case"])
def test_broken_input_fails(tmp_path, case):
    code, figures = run_bench("delay", CASES / f"{case}.spice", tmp_path, kit=False)
    assert code != 0
    assert "tpd_us" not in figures
