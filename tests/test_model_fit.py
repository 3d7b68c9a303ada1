"""The EKV fit behind the Verilog-A model, on curves and netlists with known answers."""

import math
import sys

import numpy as np
import pytest

from benchrun import ROOT

sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

UT = fit.BOLTZMANN_OVER_Q * 300.15
VDD = 0.4
KNOWN = (2e-7, 0.42, 1.45, 0.06)


def curve(params, gmin=1e-12):
    gate = np.linspace(0, VDD, 81)
    vg = np.concatenate([gate] * len(fit.drain_steps(VDD)))
    vd = np.concatenate([np.full_like(gate, d) for d in fit.drain_steps(VDD)])
    return vg, vd, fit.ekv_current(params, vg, 0.0, vd, UT) + gmin * vd


# fit

def test_fit_recovers_known_device():
    specific, threshold, slope, sigma = fit.fit_device(*curve(KNOWN), UT)[0]
    assert specific == pytest.approx(KNOWN[0], rel=0.02)
    assert threshold == pytest.approx(KNOWN[1], abs=2e-3)
    assert slope == pytest.approx(KNOWN[2], abs=5e-3)
    assert sigma == pytest.approx(KNOWN[3], abs=2e-3)


def test_fit_residual_at_half_and_full_supply():
    vg, vd, current = curve(KNOWN)
    params, _ = fit.fit_device(vg, vd, current, UT)
    for drain in (VDD / 2, VDD):
        assert abs(fit.fit_residual_at(params, vg, vd, current, UT, VDD, drain)) < 0.005


def test_fit_residual_sees_a_current_off_by_two():
    vg, vd, current = curve(KNOWN)
    params, _ = fit.fit_device(vg, vd, current, UT)
    error = fit.fit_residual_at(params, vg, vd, 2 * current, UT, VDD, VDD)
    assert error == pytest.approx(-0.5, abs=0.01)


def test_weak_inversion_limit_is_the_subthreshold_law():
    # equation 16 of the reference paper: I0 e^((Vg - Vt)/(n Ut)) (1 - e^(-Vds/Ut))
    specific, threshold, slope = 1e-6, 0.5, 1.5
    for gate, drain in ((0.05, 0.01), (0.1, 0.3)):
        expected = (specific * math.exp((gate - threshold) / (slope * UT))
                    * (1 - math.exp(-drain / UT)))
        got = fit.ekv_current((specific, threshold, slope, 0.0), gate, 0.0, drain, UT)
        assert got == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("bad", [np.array([]), np.full(20, np.nan), -np.ones(20)])
def test_fit_refuses_bad_curves(bad):
    size = max(bad.size, 1)
    with pytest.raises(fit.FitError):
        fit.fit_device(np.linspace(0, VDD, size)[: bad.size], np.full(bad.size, VDD), bad, UT)


# netlist

def schmitt_text():
    return (ROOT / "netlist/houpad_schmitt.spice").read_text()


def test_terms_of_the_schmitt_netlist():
    terms, gate_area = fit.group_terms(fit.parse_instances(schmitt_text()))
    assert terms["pi"]["count"] == 12 and terms["pi"]["size"][1:3] == (0.9, 1.0)
    assert terms["ni"]["count"] == 4 and terms["ni"]["size"][2] == 0.15
    assert terms["nl"]["count"] == 2 and terms["nl"]["size"][2] == 0.5
    assert terms["nfn"]["polarity"] == "n" and terms["pfp"]["polarity"] == "p"
    # the XP gate capacitor adds 16 um2 on XP alone
    assert gate_area["XP"] > gate_area["XN"] + 15 * fit.COX_F_PER_UM2


def test_swapped_polarity_fails():
    text = schmitt_text().replace("xpi1 XN PADI VDDG VDD sky130_fd_pr__pfet_01v8_lvt",
                                  "xpi1 XN PADI VDDG VDD sky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(fit.FitError):
        fit.group_terms(fit.parse_instances(text))


def test_swapped_feedback_nets_fail():
    text = schmitt_text().replace("xnfn1 XN XP VSS VSS", "xnfn1 XN PADI VSS VSS")
    with pytest.raises(fit.FitError):
        fit.group_terms(fit.parse_instances(text))


def test_garbled_instance_fails():
    with pytest.raises(fit.FitError):
        fit.parse_instances(".subckt houpad_schmitt A B\nxbad XN PADI\n.ends\n")
    with pytest.raises(fit.FitError):
        fit.parse_instances(".subckt other A\n.ends\n")


def test_preset_switch_of_the_release_logic():
    terms = fit.preset_terms((ROOT / "netlist/houpad_ready.spice").read_text())
    assert terms["pa1"]["size"][1:3] == (1.0, 0.35)
    assert terms["pa2"]["size"][1:3] == (2.0, 0.5)


def test_wire_capacitance_sums_both_ends():
    text = "C0 xn VSS 1.5f\nC1 dn xn 2e-15\nC2 xp a 0.5f\nX0 xn a b c d\n"
    wires = fit.wire_capacitance(text, ["xn", "xp"])
    assert wires["xn"] == pytest.approx(3.5e-15)
    assert wires["xp"] == pytest.approx(0.5e-15)
    with pytest.raises(fit.FitError):
        fit.wire_capacitance("C0 xn VSS lots\n", ["xn"])


# simulation output

def test_measure_reads_a_figure_and_refuses_a_missing_one():
    assert fit.measure("utp = 0.2928\nltp = 1.3e-01\n", "ltp") == pytest.approx(0.13)
    with pytest.raises(fit.FitError):
        fit.measure("utp = 0.2928\n", "ltp")


def test_wrdata_columns(tmp_path):
    path = tmp_path / "curves.txt"
    path.write_text("0 1 2\n1 3 4\n")
    assert fit.read_wrdata(path, 2).tolist() == [[0, 1, 2], [1, 3, 4]]
    path.write_text("0 1\n1 3\n")
    with pytest.raises(fit.FitError):
        fit.read_wrdata(path, 2)
    path.write_text("0 1 nan\n1 3 4\n")
    with pytest.raises(fit.FitError):
        fit.read_wrdata(path, 2)
    with pytest.raises(fit.FitError):
        fit.read_wrdata(tmp_path / "missing.txt", 2)
