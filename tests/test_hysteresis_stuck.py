"""The hysteresis bench on a latch that never switches."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_bench(case, folder):
    bench = (ROOT / "bench/hysteresis.spice").read_text().splitlines()
    include = ".include ../netlist/houpad.spice"
    assert include in bench, "the bench no longer includes the top level as expected"
    lines = [bench[0], f".lib {LIBRARY} tt", ".temp 27", ".param vdd=0.4"]
    lines += [f".include {case}" if line == include else line for line in bench[1:]]
    deck = folder / "stuck.spice"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    return result.returncode, dict(FIGURE.findall(result.stdout))


def test_stuck_latch_prints_zero(tmp_path):
    assert LIBRARY.is_file(), f"no kit library at {LIBRARY}"
    code, figures = run_bench(ROOT / "tests/cases/stuck_latch.spice", tmp_path)
    assert code == 0
    assert float(figures["correct"]) == 0
    assert float(figures["utp_mv"]) == -1000
    assert float(figures["ltp_mv"]) == -1000
    assert float(figures["width_mv"]) == 0
    assert float(figures["offset_mv"]) == 400
