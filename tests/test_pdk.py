"""Layer map and pad frame come from the kit's own files; damaged copies are refused
with the file and line named."""
import re
import xml.etree.ElementTree as ET

import pytest

from linkpad import pdk
from linkpad.draw import core


def test_layers_used_are_named_by_kit():
    m = pdk.layer_map()
    for n in ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "TopMetal2", "MIM", "Vmim",
              "PolyRes", "EXTBlock", "SalBlock", "pSD", "nSD", "NWell", "ThickGateOx", "Substrate",
              "TEXT", "RES", "prBoundary.boundary", "Metal1.pin", "Metal1.text"]:
        assert pdk.L(n) in m.values()
    assert pdk.L("Metal1") == (8, 0) and pdk.L("TopMetal2") == (134, 0)
    with pytest.raises(KeyError):
        pdk.L("Metal9")


def test_layer_map_matches_kit_map_file():
    """The .lyp-derived numbers agree with the kit's sg13g2.map for every metal and via."""
    text = open(pdk.kit_path("libs.tech/klayout/tech/sg13g2.map")).read()
    seen = 0
    for name, purpose, num, dt in re.findall(r"^(\w+)\s+(\S+)\s+(\d+)\s+(\d+)", text, re.M):
        if name in pdk.METALS + pdk.VIAS and purpose.startswith("NET"):
            assert pdk.L(name) == (int(num), int(dt)), name
            seen += 1
    assert seen >= 7


def test_pad_frame_from_lef():
    f = pdk.frame()
    assert f.site_w == 1.0 and f.height == 180.0 and f.pad_pitch == 80.0
    nets = {b.net for b in f.buses}
    assert nets == {"iovdd", "iovss", "vdd", "vss"}
    assert {b.layer for b in f.buses} == {"Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    assert not f.buses_of("vdd", "TopMetal2")     # the core supplies stop at TopMetal1
    assert any(r.layer == "TopMetal2" for r in f.pad_pin)


def _damaged(tmp_path, old, new):
    src = open(pdk.kit_path(pdk.IO_LEF)).read()
    assert old in src
    p = tmp_path / "bad.lef"
    p.write_text(src.replace(old, new, 1))
    line = src[: src.index(old)].count("\n") + 1
    return p, line


def test_damaged_lef_names_line(tmp_path):
    p, line = _damaged(tmp_path, "RECT 0.000 66.000 1.000 91.500 ;", "RECT 0.000 66.000 1.0x0 91.500 ;")
    with pytest.raises(pdk.LefError, match=rf"bad.lef:{line}:"):
        pdk.pad_frame(p)


def test_damaged_lef_missing_site(tmp_path):
    p, _ = _damaged(tmp_path, "SITE sg13g2_ioSite\n", "SITE sg13g2_otherSite\n")
    with pytest.raises(pdk.LefError, match="sg13g2_ioSite"):
        pdk.pad_frame(p)


def test_grid_snapping():
    assert core.snap(0.1234) == 0.125
    assert core.snap_up(0.1201) == 0.125 and core.snap_down(0.1249) == 0.12
