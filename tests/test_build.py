# ==============================================================================
# tests/test_build.py   build views and the netlist that LVS reads
# ==============================================================================

import tomllib

import pytest

from inilay import build
from inilay.blocks import CELLS
from support import ROOT


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build.build(str(out))
    return out


def test_layout_folder_holds_no_netlist(built):
    found = sorted(path.name for path in (built / "gds").iterdir())
    assert found == sorted(f"{name}.{kind}" for name in CELLS for kind in ("gds", "pins"))


def test_one_netlist_per_cell(built):
    found = sorted(path.name for path in built.rglob("*.spice"))
    assert found == sorted(f"{name}.spice" for name in build.SCHEMATICS)
    for name in build.SCHEMATICS:
        assert (built / "cells" / f"{name}.spice").read_text() == (ROOT / "cells" / f"{name}.spice").read_text()


@pytest.mark.parametrize("config", ["coincidence.toml", "crossings.toml"])
def test_lvs_reads_the_committed_netlist(config):
    settings = tomllib.loads((ROOT / "signoff" / config).read_text())
    assert settings["library"]["schematic"] == "cells/{cell}.spice"
    assert settings["library"]["layout"] == "build/gds/{cell}.gds"
    assert all("schematic" not in cell for cell in settings.get("cell", []))
