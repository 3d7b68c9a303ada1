"""The sign-off configurations simulate the drawn core, never a schematic level above it."""

import re
import tomllib

import pytest

from benchrun import ROOT

CORE_NETS = {"padi", "ref", "en", "outp", "outn", "vdd", "vss", "vddg", "xp", "xn", "dp", "dn",
             "enb", "ready", "clamp"}


def core_cell(config):
    cells = [cell for cell in config.get("cell", []) if cell.get("name") == "houpad_core"]
    assert len(cells) <= 1, "houpad_core is configured twice"
    layout = cells[0].get("layout") if cells else config["library"].get("layout")
    parasitics = cells[0].get("parasitics") if cells else config["library"].get("parasitics")
    return (layout or "").replace("{cell}", "houpad_core"), parasitics


def check_config(text):
    config = tomllib.loads(text)
    cells = config["library"]["cells"]
    assert "houpad" not in cells, "the top level is a configured cell, so its schematic core would be simulated"
    assert "houpad_core" in cells, "houpad_core is not a configured cell"
    layout, parasitics = core_cell(config)
    assert layout == "build/layout/houpad_core.gds", f"houpad_core has no layout ({layout})"
    assert parasitics == "c", f"houpad_core parasitics {parasitics}"


def probes(deck):
    return re.findall(r"xdut\.xcore\.([A-Za-z0-9_.]+)", deck)


@pytest.mark.parametrize("name", ["houpad", "houpad_core"])
def test_core_is_drawn(name):
    check_config((ROOT / f"signoff/{name}.toml").read_text())


def test_core_config_lists_core_alone():
    config = tomllib.loads((ROOT / "signoff/houpad_core.toml").read_text())
    assert config["library"]["cells"] == ["houpad_core"]


def test_schematic_core_fails():
    text = (ROOT / "signoff/houpad.toml").read_text()
    listed = text.replace('cells = ["houpad_esd", "houpad_core"]', 'cells = ["houpad_esd", "houpad_core", "houpad"]')
    assert listed != text
    with pytest.raises(AssertionError, match="top level"):
        check_config(listed)
    unlaid = re.sub(r'layout = "build/layout/houpad_core.gds"\n', "", text)
    assert unlaid != text
    with pytest.raises(AssertionError, match="no layout"):
        check_config(unlaid)


def test_garbled_config_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        check_config("[library\ncells = [")
    with pytest.raises(KeyError):
        check_config("[spice]\n")


@pytest.mark.parametrize("deck", sorted((ROOT / "bench").glob("*.spice")), ids=lambda path: path.stem)
def test_benches_probe_core_level_nets(deck):
    for net in probes(deck.read_text()):
        assert net.lower() in CORE_NETS, f"{deck.name} probes {net} below the core level"


def test_probe_below_core_fails():
    assert probes("meas tran x find v(xdut.xcore.xschmitt.xn) at=1u") == ["xschmitt.xn"]
    assert "xschmitt.xn" not in CORE_NETS
