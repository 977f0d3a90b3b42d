# SPDX-License-Identifier: Apache-2.0
"""Registry sweep through the tools: each cell between taps and in an abutment array is
clean in Magic drc(full) and the kit's KLayout deck; LVS matches its schematic; the R+C
netlist has R and C and ngspice loads it."""
import re

import pytest

from trapeza.library.build import build_cell
from trapeza.library.cells import CELLS, LIB

pytestmark = [pytest.mark.magic, pytest.mark.klayout, pytest.mark.netgen]


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_clean(name, R, T, sizing, tmp_path):
    row = build_cell(CELLS[name], R, T, sizing, tmp_path, check=True)
    for kind in ("taps", "array"):
        assert row[f"drc_magic_{kind}"] == 0, row[f"drc_why_{kind}"]
        assert row[f"drc_klayout_{kind}"] == 0, row[f"drc_why_{kind}"]
    devices = CELLS[name].schematic(sizing).devices
    assert row["lvs"] == ("match" if devices else "no devices")
    d = tmp_path / LIB / "cells" / name
    for ext in ("mag", "gds", "lef", "cdl", "lvs.spice"):
        assert (d / f"{name}.{ext}").stat().st_size > 0
    lef = (d / f"{name}.lef").read_text()
    assert f"SIZE {row['width_um']:.3f} BY 5.440" in lef and "SITE trapeza_site" in lef
    assert not (tmp_path / LIB / "cells" / f"{name}.partial").exists()


@pytest.mark.spice
@pytest.mark.parametrize("name", [n for n, s in CELLS.items() if s.kind == "logic"])
def test_pex_netlist_has_r_and_c_and_loads(name, views_cache, tmp_path):
    from trapeza.tools import ngspice, pdk
    pex = views_cache(name) / f"{name}.pex.spice"
    text = pex.read_text()
    nr = len(re.findall(r"^R\S*\s", text, re.M))
    nc = len(re.findall(r"^C\S*\s", text, re.M))
    assert nr > 5 and nc > 5
    m = pdk() / "libs.tech" / "combined" / "continuous"
    deck = tmp_path / "load.spice"
    deck.write_text("\n".join([
        "* does ngspice load the R+C netlist",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        *[f".include {m}/{f}.spice" for f in ("parameters_fet_tt", "parameters_res_nom",
                                              "parameters_cap_nom", "models_global", "models_fet")],
        f".include {pex}", ".control", "listing", "quit", ".endc", ".end"]))
    out = ngspice(deck)
    assert "error" not in out.lower()
