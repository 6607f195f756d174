"""The committed views against what the build writes now (linkpad.views.textdiff: the words
the same line by line, each number within the stated repeatability, 0.5 % or one unit of its
last printed digit).

Liberty: each timing cell's tt and ss files against a fresh characterisation on this run's
extraction (linkpad.cli.liberty_texts, the code `make all` writes them with): every table,
every attribute, both corners.  Damaged copies, each of which the same comparison must
report: the driver's ss cell_rise tables halved (tests/fixtures/cases/c-liberty-ss-halved),
the A -> PADP / A -> PADN timing_sense exchanged, one arc's cell_rise and cell_fall tables
exchanged, one number moved just past the repeatability either way (and one just inside,
which must pass), and an empty file.  What the damaged generator would write the same way in
both places (a sense swapped in the code too) is the independent bench's to catch
(tests/test_liberty_independent.py)."""
import re
import subprocess

import pytest

from conftest import BUILD, ROOT, cached, extracted, grouped
from linkpad import cli, families
from linkpad.views.textdiff import REL, agree, differences

LIB_CELLS = [c for c in cli.cells() if "liberty" in getattr(families.cell_family(c), "VIEWS", ())]
D = BUILD / "t_committed"


def fresh_lib(cell, corner) -> str:
    """The cell's Liberty at `corner` characterised in this run (one cached run per corner, so
    two workers may take the two corners)."""
    return cached(f"fresh_liberty_{cell}_{corner}",
                  lambda: cli.liberty_texts(cell, extracted(cell), D / "lib" / cell, (corner,))[corner])


def committed_lib(cell, corner) -> str:
    return (ROOT / "cells" / cell / f"{cell}_{corner}.lib").read_text()


def test_timing_cells_are_the_driver_and_the_receiver():
    assert set(LIB_CELLS) == {"linkpad_lvds_tx", "linkpad_lvds_rx"}


@pytest.mark.parametrize("cell,corner", [pytest.param(c, k, id=f"{c}-{k}", marks=pytest.mark.xdist_group(f"{c}_lib_{k}"))
                                         for c in LIB_CELLS for k in cli.LIB_CORNERS])
def test_committed_liberty_equals_a_fresh_characterisation(cell, corner):
    assert differences(committed_lib(cell, corner), fresh_lib(cell, corner)) == []


# ---------------------------------------------------------------- damaged copies (deliberate test bugs)
TX = "linkpad_lvds_tx"


def _apply(patch, rel_path, text, tmp_path):
    """The committed text with a case's patch applied to a copy (git apply in a scratch folder)."""
    f = tmp_path / rel_path
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(text)
    r = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return f.read_text()


def _group(text, pin, related, timing_type=None):
    """(start, end) of the timing () group of `pin` related to `related` in a Liberty text."""
    p0 = text.index(f"pin ({pin})")
    for m in re.finditer(r"timing \(\) \{", text[p0:]):
        s = p0 + m.start()
        depth, i = 0, s
        while True:
            if text[i] == "{":
                depth += 1
            elif text[i] == "}":
                depth -= 1
                if depth == 0:
                    break
            i += 1
        g = text[s:i + 1]
        tt = re.search(r"timing_type : (\w+);", g)
        if f'related_pin : "{related}";' in g and (tt.group(1) if tt else None) == timing_type:
            return s, i + 1
    raise ValueError(f"no timing group {pin} <- {related} {timing_type}")


def _values(block, table):
    m = re.search(rf"{table} \(\w+\) \{{.*?values \((.*?)\);", block, re.S)
    return m.start(1), m.end(1), m.group(1)


def swap_rise_fall(text, pin="PADP", related="A"):
    """Deliberate test bug: one arc's cell_rise and cell_fall values exchanged."""
    s, e = _group(text, pin, related)
    g = text[s:e]
    r0, r1, rv = _values(g, "cell_rise")
    f0, f1, fv = _values(g, "cell_fall")
    assert rv != fv
    g2 = g[:r0] + fv + g[r1:f0] + rv + g[f1:] if r0 < f0 else g[:f0] + rv + g[f1:r0] + fv + g[r1:]
    return text[:s] + g2 + text[e:]


def swap_sense(text):
    """Deliberate test bug: A -> PADP and A -> PADN timing_sense exchanged."""
    out = text
    for pin, a, b in (("PADP", "positive_unate", "negative_unate"), ("PADN", "negative_unate", "positive_unate")):
        s, e = _group(out, pin, "A")
        g = out[s:e]
        assert f"timing_sense : {a};" in g
        out = out[:s] + g.replace(f"timing_sense : {a};", f"timing_sense : {b};") + out[e:]
    return out


def scale_first_value(text, pin, related, table, factor):
    """Deliberate test bug: the first number of one table scaled by factor."""
    s, e = _group(text, pin, related)
    g = text[s:e]
    v0, v1, vals = _values(g, table)
    m = re.search(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", vals)
    x = float(m.group(0)) * factor
    vals2 = vals[:m.start()] + f"{x:.6g}" + vals[m.end():]
    return text[:s] + g[:v0] + vals2 + g[v1:] + text[e:]


@pytest.mark.xdist_group(f"{TX}_lib_ss")
def test_comparison_catches_the_halved_ss_delays(tmp_path):
    c = committed_lib(TX, "ss")
    bad = _apply(ROOT / "tests" / "fixtures" / "cases" / "c-liberty-ss-halved" / "halved.patch",
                 f"cells/{TX}/{TX}_ss.lib", c, tmp_path)
    assert bad != c
    assert differences(bad, fresh_lib(TX, "ss"))


@pytest.mark.xdist_group(f"{TX}_lib_tt")
def test_comparison_catches_a_timing_sense_swap():
    bad = swap_sense(committed_lib(TX, "tt"))
    assert differences(bad, fresh_lib(TX, "tt"))


@pytest.mark.xdist_group(f"{TX}_lib_tt")
@pytest.mark.parametrize("corner", cli.LIB_CORNERS)
def test_comparison_catches_a_rise_fall_swap(corner):
    bad = swap_rise_fall(committed_lib(TX, corner))
    assert differences(bad, fresh_lib(TX, corner))


@pytest.mark.xdist_group(f"{TX}_lib_tt")
@pytest.mark.parametrize("factor", [1 + 1.5 * REL, 1 - 1.5 * REL], ids=["up", "down"])
def test_comparison_catches_one_number_just_past_the_repeatability(factor):
    """One delay 1.5 x REL off (and, printed with 4 digits, also past one unit of its last
    digit): reported; the same delay REL / 4 off (inside): not reported."""
    fresh = fresh_lib(TX, "tt")
    c = committed_lib(TX, "tt")
    assert differences(scale_first_value(c, "PADP", "A", "cell_rise", factor), fresh)
    assert differences(scale_first_value(c, "PADP", "A", "cell_rise", 1 + (factor - 1) / 6), fresh) == []


@pytest.mark.xdist_group(f"{TX}_lib_tt")
def test_comparison_catches_an_empty_file():
    assert differences("", fresh_lib(TX, "tt"))
    assert differences(committed_lib(TX, "tt"), "")


def test_agree_numbers():
    assert agree("336", "336") and agree("336", "337") and not agree("336", "672")
    assert not agree("0", "1") and agree("0.054", "0.055") and not agree("0.054", "0.057")
    assert agree("1.174", "1.175") and not agree("1.174", "1.187")
    assert not agree("0.587", "1.174")


# ---------------------------------------------------------------- DATASHEET.md
# A family that renders its sheet from its figures and sign-off facts (linkpad.cli.datasheet_text)
# is rendered here from this run's own measurements (conftest.measured: the benches at every
# target corner, the same call `make all` makes) and this run's sign-off results (kit DRC with
# antenna rules, the cell LVS, the abutment run, the originality XOR, the extraction), and the
# committed sheet must say the same, figure by figure.  The driver, the receiver and the clamps
# write their sheets another way (checked below and in tests/test_clamps.py).
def _renders(cell):
    fam = families.cell_family(cell)
    return hasattr(fam, "datasheet") and fam.NAME not in ("lvds_tx", "lvds_rx")


RENDERED = [c for c in cli.cells() if _renders(c)]


def sign_off(cell) -> dict:
    """The datasheet's sign-off facts from this run's checks (each cached once per run and
    shared with the test that judges it)."""
    import test_abutment
    import test_cells
    fam = families.cell_family(cell)
    if getattr(fam, "ABUT", "row") == "on_pad":
        abut = None
    else:
        bands = test_abutment.merged()["by_band"]
        abut = sum(bands.get(cell, {}).values())
    return cli.meta_of(cell, test_cells.drc(cell)["count"], test_cells.lvs(cell)["match"], abut,
                       test_cells.origin(cell)[0], extracted(cell))


def rendered_sheet(cell) -> str:
    from conftest import measured
    fam = families.cell_family(cell)
    meta = sign_off(cell)
    if fam.NAME == "pad" and fam.GROUND.get(cli.params(cell)["cell"]["net"]):
        meta["ground_figs"] = measured(f"linkpad_pad_{fam.GROUND[cli.params(cell)['cell']['net']]}")
    top = fam.draw(cli.params(cell))
    return cli.datasheet_text(cell, top, measured(cell), meta)


def committed_sheet(cell) -> str:
    return (ROOT / "cells" / cell / "DATASHEET.md").read_text()


@pytest.mark.parametrize("cell", grouped(RENDERED))
def test_committed_datasheet_equals_this_runs_rendering(cell):
    assert differences(committed_sheet(cell), rendered_sheet(cell)) == []


@pytest.mark.xdist_group("linkpad_lvds_term")
def test_datasheet_comparison_catches_a_figure_doubled():
    """Deliberate test bug on a copy: the termination's first measured figure printed twice
    as large."""
    cell = "linkpad_lvds_term"
    c = committed_sheet(cell)
    lines = c.split("\n")
    i = next(k for k, l in enumerate(lines) if l.startswith("| ") and re.search(r"\|\s*[0-9.]+\s*\|", l)
             and not l.startswith("| figure"))
    m = re.search(r"\|\s*([0-9.]+)\s*\|", lines[i])
    lines[i] = lines[i][:m.start(1)] + f"{float(m.group(1)) * 2:g}" + lines[i][m.end(1):]
    assert differences("\n".join(lines), rendered_sheet(cell))


# The driver's and the receiver's sheets: rendered from this run's figures (measured: every
# target corner) and compared line by line, but for the rows that the driver's PRBS-7 rate scan
# (linkpad.sim.lvds_tx_sheet.SCAN_ROWS) and the receiver's rsil section (its max-rate search,
# AC and step runs: linkpad.sim.lvds_rx.RSIL_ROWS) make: those runs are not made in CI (UNMET.md
# gives their time), so those rows are taken out of both texts, and every other line must agree.
RX = "linkpad_lvds_rx"


def without(text, prefixes) -> tuple[str, list[str]]:
    """(the text without the lines that start with one of prefixes, those lines)."""
    keep, out = [], []
    for line in text.split("\n"):
        (out if line.startswith(prefixes) else keep).append(line)
    return "\n".join(keep), out


def tx_sheet() -> str:
    from conftest import measured
    from linkpad.sim import lvds_tx_sheet
    fam = families.cell_family(TX)
    return lvds_tx_sheet.text(dict(measured(TX)), cli.params(TX), fam.draw(cli.params(TX)))


def rx_sheet() -> str:
    from conftest import measured
    from linkpad.sim import lvds_rx as S
    ch = cached("rx_sheet_base", lambda: S.sheet_base(RX, extracted(RX), measured(RX), BUILD / "meas" / RX,
                                                      D / "rx_sheet"))
    return S.datasheet_text(RX, ch)


def _sheet_problems(cell, fresh, prefixes, rows_out):
    """The committed sheet against a rendering, the rows of `prefixes` out of both; the
    committed sheet must hold exactly rows_out such rows (so the cut takes out nothing else)."""
    c, cut = without(committed_sheet(cell), prefixes)
    f, _ = without(fresh, prefixes)
    probs = differences(c, f)
    if len(cut) != rows_out:
        probs.append(f"{len(cut)} rows cut from the committed sheet, {rows_out} expected: {cut}")
    return probs


TX_SCAN_ROWS = 8          # the highest-rate row and the scan's 4 tt and 3 ss rates
RX_RSIL_ROWS = 9          # 2 max-rate rows, 3 rows each for the rsil and shorted, the die pads' ringing


@pytest.mark.xdist_group(TX)
def test_committed_driver_datasheet_equals_this_runs_measurement():
    from linkpad.sim.lvds_tx_sheet import SCAN_ROWS
    assert _sheet_problems(TX, tx_sheet(), SCAN_ROWS, TX_SCAN_ROWS) == []


@pytest.mark.xdist_group(RX)
def test_committed_receiver_datasheet_equals_this_runs_measurement():
    from linkpad.sim.lvds_rx import RSIL_ROWS
    assert _sheet_problems(RX, rx_sheet(), RSIL_ROWS, RX_RSIL_ROWS) == []


@pytest.mark.xdist_group(TX)
def test_datasheet_comparison_catches_the_driver_vod_doubled(tmp_path):
    """The case c-datasheet-factor2: the driver's tt VOD printed 672 mV in place of 336 mV."""
    from linkpad.sim.lvds_tx_sheet import SCAN_ROWS
    c = committed_sheet(TX)
    bad = _apply(ROOT / "tests" / "fixtures" / "cases" / "c-datasheet-factor2" / "vod.patch",
                 f"cells/{TX}/DATASHEET.md", c, tmp_path)
    assert bad != c
    d = differences(without(bad, SCAN_ROWS)[0], without(tx_sheet(), SCAN_ROWS)[0])
    assert len(d) == 1 and "672 mV" in d[0], d


def test_sheet_cut_catches_a_row_cut_that_takes_more():
    """Damaged copy of the cut: a prefix that also takes a figure row out of the committed
    driver sheet makes the row count differ."""
    from linkpad.sim.lvds_tx_sheet import SCAN_ROWS
    _, cut = without(committed_sheet(TX), SCAN_ROWS)
    assert len(cut) == TX_SCAN_ROWS
    _, cut2 = without(committed_sheet(TX), SCAN_ROWS + ("| vod |",))
    assert len(cut2) != TX_SCAN_ROWS


# The clamps' sheets: the whole grid (linkpad.cli.corners_of: every corner and temperature the
# targets name, as `make all` measures it), the kit clamp's rows on the same benches
# (linkpad.cli.kit's measure_kit) and the layout facts of the cell and its sibling, rendered by
# linkpad.report.datasheet_text.  The other clamps are not re-measured whole here: UNMET.md
# gives the reason and the time (tests/test_clamps.py re-measures cc_hv at some corners).
CLAMPS_REMEASURED = ["linkpad_clamp_cc_lv"]


def kit_rows(domain):
    from linkpad.verify.clamp_measure import measure_kit
    return cached(f"kit_rows_{domain}", lambda: measure_kit(domain, D / f"kit_{domain}"))


def clamp_grid(cell) -> dict:
    """The clamp's figures at every corner its targets name (what `make all` measures)."""
    fam = families.cell_family(cell)
    return cached(f"clamp_grid_{cell}", lambda: fam.measure(cell, cli.params(cell), extracted(cell),
                                                              D / "clamp" / cell, cli.corners_of(cell)))


def clamp_sheet(cell) -> str:
    import json
    from linkpad import report
    px = extracted(cell)
    figs = clamp_grid(cell)
    info = lambda c: json.loads(json.dumps(cli.family(c).draw(cli.params(c)).info))
    dom = "hv" if cli.params(cell)["cell"]["hv"] else "lv"
    return report.datasheet_text(cell, {"figures": figs, "pex": {"resistors": px.n_r, "capacitors": px.n_c}},
                                 info(cell), info(report.sibling(cell)), kit_rows(dom))


@pytest.mark.parametrize("cell", [pytest.param(c, marks=pytest.mark.xdist_group(f"{c}_sheet"))
                                  for c in CLAMPS_REMEASURED])
def test_committed_clamp_datasheet_equals_this_runs_measurement(cell):
    assert differences(committed_sheet(cell), clamp_sheet(cell)) == []


def test_clamps_not_remeasured_stand_in_unmet():
    """Every clamp whose sheet is not re-measured here has its row in UNMET.md's table of
    checks not run in CI."""
    from linkpad import release
    clamps = [c for c in cli.cells() if families.cell_family(c).NAME == "clamp"]
    rows = {r[0] for r in release.rows(ROOT / "UNMET.md") if len(r) == 4}
    missing = [c for c in clamps if c not in CLAMPS_REMEASURED and c not in rows]
    assert missing == []


@pytest.mark.parametrize("order", [0, 1])
def test_leakage_takes_the_larger_state_with_each_supplys_voltage(order):
    """The driver's cell_leakage_power (linkpad.sim.lvds.worst_power): unequal states in both
    orders; min for max, one voltage for both supplies, or magnitudes in place of the power
    delivered give another number."""
    from linkpad.sim import lvds
    states = [(-1e-9, 0.0), (0.0, -2e-9)]        # delivered: 3.3 nW (iovdd) against 2.4 nW (vdd)
    states = states if order == 0 else states[::-1]
    assert abs(lvds.worst_power(states) - 3.3e-9) < 1e-15
    # 1 nA from iovdd into vdd: 3.3 - 1.2 = 2.1 nW dissipated, not 4.5
    assert abs(lvds.worst_power([(-1e-9, 1e-9)]) - 2.1e-9) < 1e-15
