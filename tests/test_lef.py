# SPDX-License-Identifier: Apache-2.0
"""The one LEF reader (formats.lef) and the one layer table (tech.layers): the committed
views LEF and the kit's cell LEF read as their text says, the OBS writer puts its rects
where the reader found the OBS or the END, malformed LEF is a one-line TrapezaError
naming the file and the line, and every GDS number of the layer table is the kit's."""
from __future__ import annotations

import re

import pytest

from trapeza import TrapezaError
from trapeza.formats import lef
from trapeza.library.cells import LIB
from trapeza.paths import VIEWS, pdk
from trapeza.tech import layers

COMMITTED = VIEWS / LIB / f"{LIB}.lef"


def _kit_lef():
    return pdk() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def test_committed_lef_reads_as_its_text_says():
    text = COMMITTED.read_text()
    ms = lef.read_file(COMMITTED)
    # every MACRO, in file order; the SITE block before them is no macro
    assert list(ms) == re.findall(r"^MACRO (\S+)$", text, re.M)
    assert sum(len(m.pins) for m in ms.values()) == len(re.findall(r"^  PIN ", text, re.M))
    classes = dict(re.findall(r"^MACRO (\S+)\n  CLASS ([^;]*?) ;", text, re.M))
    assert set(classes.values()) == {"CORE", "CORE SPACER", "CORE WELLTAP"}
    for m in ms.values():
        assert (m.cls, m.site, m.symmetry, m.origin) == (classes[m.name], "trapeza_site",
                                                         ("X", "Y"), (0.0, 0.0))
        assert m.height == 5.44 and m.width > 0
        assert m.box_nm() == (0, 0, lef.nm(m.width), 5440)
    buf = ms["trapeza_iecrl__buf_1"]
    assert buf.size == (2.76, 5.44)
    vgnd = buf.pins["VGND"]
    assert (vgnd.direction, vgnd.use) == ("INOUT", "GROUND")
    assert vgnd.rects == {"li1": [(0.305, 0.085, 0.475, 0.71), (1.295, 0.085, 1.465, 0.71),
                                  (2.285, 0.085, 2.455, 0.71), (0.0, -0.085, 2.76, 0.085)],
                          "met1": [(0.0, -0.24, 2.76, 0.24)]}
    assert (buf.pins["A"].direction, buf.pins["A"].use) == ("INPUT", "SIGNAL")
    assert buf.pins["VNB"].rects == {"pwell": [(0.0, 0.0, 0.17, 0.17)]}
    # every RECT of the file is in a pin or an OBS, each once
    n_rects = sum(len(r) for m in ms.values()
                  for g in [*m.pin_rects().values(), m.obs] for r in g.values())
    assert n_rects == len(re.findall(r"^\s*RECT ", text, re.M))


def test_kit_lef_reads_every_macro_with_its_pins():
    text = _kit_lef().read_text()
    ms = lef.read_file(_kit_lef())
    assert list(ms) == re.findall(r"^MACRO (\S+)$", text, re.M) and len(ms) > 400
    inv = ms["sky130_fd_sc_hd__inv_1"]
    assert (inv.cls, inv.site, inv.size, inv.box_nm()) == ("CORE", "unithd", (1.38, 2.72),
                                                          (0, 0, 1380, 2720))
    assert {p: (q.direction, q.use) for p, q in inv.pins.items()} == {
        "A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"), "VGND": ("INOUT", "GROUND"),
        "VNB": ("INOUT", "GROUND"), "VPB": ("INOUT", "POWER"), "VPWR": ("INOUT", "POWER")}
    assert inv.obs and set(inv.obs) <= {"li1", "met1"}
    assert sum(len(m.pins) for m in ms.values()) == len(re.findall(r"^\s*PIN ", text, re.M))


def test_blocks_outside_a_macro_are_skipped_and_bus_pins_read():
    text = ("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nPROPERTYDEFINITIONS\n  MACRO kind STRING ;\n"
            "END PROPERTYDEFINITIONS\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n"
            "SITE s\n  SIZE 0.46 BY 2.72 ;\nEND s\n"
            "MACRO m\n  CLASS CORE SPACER ;\n  ORIGIN -0.1 0.2 ;\n  SIZE 1 BY 2 ;\n"
            "  PROPERTY kind \"a ; # b\" ;\n"
            "  PIN D[0]\n    DIRECTION OUTPUT TRISTATE ;\n    PORT\n      LAYER met1 ;\n"
            "        RECT MASK 1 0 0 1 1 ;\n    END\n    PORT\n      LAYER met1 ;\n"
            "        RECT 1 1 2 2 ;  # a comment\n    END\n  END D[0]\nEND m\nEND LIBRARY\n")
    m = lef.read(text)["m"]
    assert (m.cls, m.origin, m.size, m.box_nm()) == ("CORE SPACER", (-0.1, 0.2), (1.0, 2.0),
                                                     (100, -200, 1100, 1800))
    assert m.pins["D[0]"].direction == "OUTPUT" and m.pins["D[0]"].use is None
    assert m.pins["D[0]"].rects == {"met1": [(0.0, 0.0, 1.0, 1.0), (1.0, 1.0, 2.0, 2.0)]}


def test_add_obs_writes_into_the_obs_or_before_the_end():
    head = "MACRO c\n  SIZE 1 BY 1 ;\n  PIN A\n    PORT\n      LAYER li1 ;\n" \
           "        RECT 0 0 1 1 ;\n    END\n  END A\n"
    cuts = {"mcon": [(0.1, 0.2, 0.27, 0.37)], "via": []}
    added = "      LAYER mcon ;\n        RECT 0.100 0.200 0.270 0.370 ;\n"
    plain = head + "END c\n"
    assert lef.add_obs(plain, "c", cuts) == head + "  OBS\n" + added + "  END\nEND c\n"
    with_obs = head + "  OBS\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n  END\nEND c\n"
    out = lef.add_obs(with_obs, "c", cuts)
    assert out == with_obs.replace("  OBS\n", "  OBS\n" + added)
    assert lef.read(out)["c"].obs == {"mcon": [(0.1, 0.2, 0.27, 0.37)],
                                      "met1": [(0.0, 0.0, 1.0, 1.0)]}
    assert lef.add_obs(plain, "c", {"via": []}) == plain


def _one_line_error(tmp_path, text: str) -> str:
    f = tmp_path / "bad.lef"
    f.write_text(text)
    with pytest.raises(TrapezaError) as e:
        lef.read_file(f)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"{f}: "), msg
    return msg


def test_malformed_lef_is_a_one_line_error(tmp_path):
    text = COMMITTED.read_text()
    # a PIN without its END: the macro's END (or the next PIN) comes first
    cut = text.replace("  END A_N\n", "", 1)
    msg = _one_line_error(tmp_path, cut)
    assert "PIN A_N of MACRO trapeza_iecrl__buf_1 has no END (PIN first)" in msg, msg
    last = text.rindex("  END ")
    msg = _one_line_error(tmp_path, text[:last] + text[text.index("\n", last) + 1:])
    assert "has no END (END " in msg, msg
    # ... or the end of the file
    msg = _one_line_error(tmp_path, text[:text.index("  END VGND")])
    assert "PIN VGND of MACRO trapeza_iecrl__buf_1 has no END (end of file)" in msg, msg
    # a RECT with 3 numbers
    bad = text.replace("RECT 0.305 0.085 0.475 0.710 ;", "RECT 0.305 0.085 0.475 ;", 1)
    line = bad[:bad.index("RECT 0.305 0.085 0.475 ;")].count("\n") + 1
    msg = _one_line_error(tmp_path, bad)
    assert f"line {line}: RECT in a PORT of PIN VGND of MACRO trapeza_iecrl__buf_1 needs 4 " \
           "numbers, not '0.305 0.085 0.475'" in msg, msg
    # a SIZE that is not a number, or not 'w BY h'
    msg = _one_line_error(tmp_path, text.replace("SIZE 2.760 BY", "SIZE 2.7x0 BY", 1))
    assert "SIZE in MACRO trapeza_iecrl__buf_1 needs 2 numbers, not '2.7x0 5.440'" in msg
    msg = _one_line_error(tmp_path, text.replace("SIZE 2.760 BY 5.440 ;", "SIZE 2.760 ;", 1))
    assert "SIZE in MACRO trapeza_iecrl__buf_1 is not 'w BY h': '2.760'" in msg, msg
    # a statement without its ';', a RECT before any LAYER
    msg = _one_line_error(tmp_path, text.replace("USE GROUND ;", "USE GROUND", 1))
    assert "unexpected RECT in PIN VGND of MACRO trapeza_iecrl__buf_1 (an END or a ';' " \
           "missing before it?)" in msg, msg
    assert "RECT in a PORT" in _one_line_error(
        tmp_path, text.replace("      LAYER li1 ;\n        RECT 0.305", "        RECT 0.305", 1))


# ------------------------------------------------------------------ the layer table
def test_every_gds_number_of_the_layer_table_is_the_kits():
    """Each row's drawing, pin and label against the kit's KLayout layer properties
    (sky130A.lyp: `<name>layer.purpose - L/D</name>`)."""
    lyp = (pdk() / "libs.tech/klayout/tech/sky130A.lyp").read_text()
    kit = {(n, p): (int(a), int(b)) for n, p, a, b in
           re.findall(r"<name>(\w+)\.(\w+) - (\d+)/(\d+)</name>", lyp)}
    kit_name = {"licon": "licon1"}
    for row in layers.LAYERS.values():
        n = kit_name.get(row.name, row.name)
        purpose = "boundary" if row.name == "prBoundary" else "drawing"
        assert kit[(n, purpose)] == row.drawing, row
        assert kit.get((n, "pin")) == row.pin, row
        assert kit.get((n, "label")) == row.label, row
    assert layers.BOUNDARY == (235, 4) == kit[("prBoundary", "boundary")]
    # the LEF names are the kit tech LEF's layers
    tlef = (pdk() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef").read_text()
    tech = set(re.findall(r"^LAYER (\S+)$", tlef, re.M))
    assert {r.lef for r in layers.LAYERS.values() if r.lef} <= tech
    assert layers.by_lef("via").magic == "via1" and layers.gds_spec((67, 44)) == "67/44"
