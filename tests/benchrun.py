"""Run a testbench of bench/ on a stand-in netlist from tests/cases/."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
INCLUDE = ".include ../netlist/houpad.spice"


def run_bench(bench_name, case, folder, kit=True, vdd=0.4):
    bench = (ROOT / "bench" / f"{bench_name}.spice").read_text().splitlines()
    assert INCLUDE in bench, "the testbench no longer includes the top level as expected"
    lines = [bench[0]]
    if kit:
        lines += [f".lib {LIBRARY} tt"]
    lines += [".temp 27", f".param vdd={vdd}"]
    lines += [f".include {case}" if line == INCLUDE else line for line in bench[1:]]
    deck = folder / f"{bench_name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    return result.returncode, dict(FIGURE.findall(result.stdout))
