"""The release gate (linkpad/release.py, `make release`): refused while UNMET.md holds a row of
any kind, or is missing or garbled; allowed on an empty list.  The gate's own cases (the
function) and `make release` end to end on clones of the committed tree (a tag is made in a
clone only), with the case it was mended for (tests/fixtures/cases/c-release-gate)."""
import os
import subprocess

import pytest

from conftest import ROOT
from linkpad import release

HEAD = "# Figures not yet met\n\n| cell | figure | corner | measured | target |\n|---|---|---|---|---|\n"
CELL_ROW = "| linkpad_lvds_tap | r_padp | ss | 2.367 | <= 2 ohm |\n"
CHIP_ROW = "| lvds_demo | sta_rate_gbps | tt | 0.55 | >= 2 Gb/s |\n"


def _list(tmp_path, text):
    f = tmp_path / "UNMET.md"
    f.write_text(text)
    return f


@pytest.mark.parametrize("body", [CELL_ROW, CHIP_ROW, CELL_ROW + CHIP_ROW], ids=["cell", "chip", "both"])
def test_gate_refused_on_a_row_of_each_kind(tmp_path, body):
    f = _list(tmp_path, HEAD + body + "\nText after the table.\n")
    assert len(release.rows(f)) == body.count("\n")
    assert release.main([str(f)]) == 1


CHECKS = "\n| cell | not run in CI | scope | reason |\n|---|---|---|---|\n"
CHECK_ROW = "| linkpad_clamp_rc_hv | datasheet figures re-measured | all corners | not reproducible |\n"


def test_gate_refused_on_a_row_of_checks_not_run(tmp_path):
    f = _list(tmp_path, HEAD + CHECKS + CHECK_ROW)
    assert len(release.rows(f)) == 1
    assert release.main([str(f)]) == 1


def test_gate_allows_two_empty_tables(tmp_path):
    assert release.rows(_list(tmp_path, HEAD + CHECKS)) == []


def test_gate_allows_an_empty_list(tmp_path):
    assert release.rows(_list(tmp_path, HEAD)) == []
    assert release.main([str(tmp_path / "UNMET.md")]) == 0


@pytest.mark.parametrize("text", [
    "",                                                        # empty file
    "# Figures not yet met\n",                                 # no table
    HEAD.replace("| target |", "| limit |") + CELL_ROW,        # another header
    HEAD.replace("|---|---|---|---|---|", "|---|---|") + CELL_ROW,   # separator cut
    HEAD + "| linkpad_lvds_tap | r_padp | ss | 2.367 |\n",     # a row one column short
    HEAD + "| linkpad_lvds_tap | r_padp |  | 2.367 | <= 2 ohm |\n",   # an empty column
    HEAD + "\n| x | y |\n",                                    # an unknown table after the table
    HEAD + CELL_ROW + "\n" + HEAD,                             # the figures table twice
    HEAD + "\n| cell | not run in CI | scope | reason |\n",    # a header without its separator
    "| linkpad_lvds_tap | r_padp | ss | 2.367 | <= 2 ohm |\n" + HEAD,  # a row before the header
], ids=["empty", "no_table", "header", "separator", "short_row", "empty_col", "after", "twice", "no_sep",
        "before"])
def test_gate_refused_on_a_garbled_list(tmp_path, text):
    f = _list(tmp_path, text)
    with pytest.raises(release.ListError):
        release.rows(f)
    assert release.main([str(f)]) == 1


def test_gate_refused_on_a_missing_list(tmp_path):
    with pytest.raises(release.ListError):
        release.rows(tmp_path / "UNMET.md")
    assert release.main([str(tmp_path / "UNMET.md")]) == 1


def test_committed_list_reads():
    release.rows(ROOT / "UNMET.md")


def _clone(tmp_path):
    d = tmp_path / "p"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(d)], check=True)
    return d


def _make_release(d, unmet_text):
    if unmet_text is None:
        (d / "UNMET.md").unlink()
    else:
        (d / "UNMET.md").write_text(unmet_text)
    subprocess.run(["git", "-c", "user.email=t@localhost", "-c", "user.name=t", "commit", "-qam",
                    "test input: UNMET.md"], cwd=d, check=True)
    # the tag is an annotated one: git needs a committer (a clean CI machine has none)
    env = dict(os.environ, GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@localhost",
               GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@localhost")
    r = subprocess.run(["make", "release", "VERSION=0.0test"], cwd=d, capture_output=True, text=True, env=env)
    tag = subprocess.run(["git", "tag", "-l", "v0.0test"], cwd=d, capture_output=True, text=True).stdout
    return r.returncode, tag.strip(), r.stdout + r.stderr


@pytest.mark.xdist_group("release")
def test_make_release_refused_on_one_row_and_on_a_missing_list(tmp_path):
    for k, text in enumerate((HEAD + CELL_ROW, HEAD + CHIP_ROW, None)):
        d = _clone(tmp_path / f"c{k}")
        rc, tag, out = _make_release(d, text)
        assert rc != 0 and tag == "" and "release refused" in out, out


@pytest.mark.xdist_group("release")
def test_make_release_tags_on_an_empty_list(tmp_path):
    rc, tag, out = _make_release(_clone(tmp_path), HEAD)
    assert rc == 0 and tag == "v0.0test", out


@pytest.mark.xdist_group("release")
def test_case_c_release_gate_refused():
    r = subprocess.run(["bash", str(ROOT / "tests" / "fixtures" / "cases" / "c-release-gate" / "run.sh")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
