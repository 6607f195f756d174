"""Magic extraction is repeatable: the same GDS gives the same netlist, byte for byte, in any
folder, under any user's environment and wherever the kit lies, so `make all` on a fresh clone
re-measures the committed datasheets exactly (linkpad.verify.pex).

Each extraction runs in its own Python process with the environment under test.  Environments:
HOME of 11 and of 29 characters (before Magic ran sealed, 5..15 and 16..40 gave two netlists:
linkpad/verify/pex.py names that run), PDK_ROOT as a link of another length to the same kit, the
kit's Magic set-up copied to another real folder (a kit that lies elsewhere), a longer PATH with
a long extra variable, TMPDIR and another working folder.
Damaged copies (a patched copy of linkpad/verify/pex.py, its first lines say so): Magic given
the caller's environment; Magic given the rc file where the kit lies; Magic with address
randomisation on.  Each must give netlists that the check finds different."""
import hashlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, built, extracted
from linkpad.pdk import PDK_NAME, pdk_root
from linkpad.verify.pex import kit_tree, run_pex

CELL = "linkpad_clamp_rc_lv"     # 67 R: about 2 s an extraction, and sensitive to HOME's length
PEX_SRC = ROOT / "linkpad" / "verify" / "pex.py"


def digests(netlists):
    return {hashlib.sha256(Path(n).read_bytes()).hexdigest() for n in netlists}


def repeatable(netlists) -> bool:
    if not netlists or not all(Path(n).is_file() for n in netlists):
        raise AssertionError(f"a netlist is missing: {netlists}")
    return len(digests(netlists)) == 1


def folder(base: Path, length: int) -> Path:
    """A folder under base whose absolute path is `length` characters long."""
    base.mkdir(parents=True, exist_ok=True)
    stem = str(base.resolve()) + "/"
    assert len(stem) < length, (stem, length)
    d = Path(stem + "h" * (length - len(stem)))
    d.mkdir(exist_ok=True)
    assert len(str(d)) == length
    return d


def other_kit(base: Path) -> Path:
    """A kit root at another real path (the kit's Magic set-up copied there, the rest linked:
    pex.kit_tree builds that tree); returns the folder to give as PDK_ROOT."""
    root = base / "another_place_for_the_kit"
    if not (root / "pdk").exists():
        root.mkdir(parents=True, exist_ok=True)
        kit_tree(root)
    return root / "pdk"


def environments(base: Path) -> dict:
    """name -> (variables set over the caller's environment, working folder)."""
    kit = pdk_root().resolve()
    link = base / ("kit_link" + "x" * 9)
    if not link.exists():
        link.symlink_to(kit)
    assert len(str(link)) != len(str(kit))
    work = folder(base / "a_working_folder_with_a_longer_name", len(str(base.resolve())) + 48)
    return {
        "home11": ({"HOME": str(folder(Path("/tmp/lpx"), 11))}, base),
        "home29": ({"HOME": str(folder(Path("/tmp/lpx"), 29))}, base),
        "kit_link": ({"HOME": str(folder(Path("/tmp/lpx"), 11)), "PDK_ROOT": str(link)}, base),
        "kit_elsewhere": ({"HOME": str(folder(Path("/tmp/lpx"), 11)),
                           "PDK_ROOT": str(other_kit(base))}, base),
        "path_vars_cwd": ({"HOME": str(folder(Path("/tmp/lpx"), 11)),
                           "PATH": "/usr/local/sbin/not_a_folder_at_all:" + os.environ["PATH"],
                           "LINKPAD_UNRELATED": "v" * 300, "TMPDIR": "/var/tmp", "LANG": "C.UTF-8"},
                          work),
    }


def extract_in(env_set: dict, cwd: Path, out: Path, module_dir: Path | None = None) -> str:
    """Extract CELL in a fresh process with env_set over this environment, from cwd, with
    linkpad.verify.pex or (module_dir) the damaged copy there; returns the netlist's path."""
    mod = "linkpad.verify.pex" if module_dir is None else "pex_damaged"
    code = (f"import sys; sys.path.insert(0, {str(module_dir or ROOT)!r}); "
            f"from {mod} import run_pex; "
            f"print(run_pex({str(built(CELL))!r}, {CELL!r}, {str(out)!r}).netlist)")
    env = dict(os.environ, PYTHONPATH=str(ROOT), PDK=PDK_NAME, **env_set)
    p = subprocess.run([sys.executable, "-c", code], cwd=cwd, env=env, capture_output=True,
                       text=True, timeout=900)
    if p.returncode != 0:
        raise RuntimeError(f"extraction failed ({env_set}): {p.stderr[-2000:]}")
    return p.stdout.strip().splitlines()[-1]


def damaged(tmp: Path, old: str, new: str, why: str) -> Path:
    """A copy of pex.py with one deliberate change; returns the folder that holds it."""
    src = PEX_SRC.read_text()
    assert src.count(old) == 1, old
    d = tmp / "damaged"
    d.mkdir(parents=True, exist_ok=True)
    (d / "pex_damaged.py").write_text(
        f"# DELIBERATE TEST BUG (tests/test_pex.py): {why}\n"
        "# This copy exists only for a damaged-copy test; it is not the product.\n"
        + src.replace(old, new))
    return d


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return tmp_path_factory.mktemp("pexenv")


@pytest.mark.parametrize("cell", [CELL, "linkpad_lvds_bias"])   # lvds_bias: ~2000 R
def test_extraction_repeatable_in_another_folder(cell):
    first = extracted(cell).netlist
    other = run_pex(built(cell), cell, BUILD / "t_pex" / "a_folder_with_a_longer_name" / cell)
    assert repeatable([first, other.netlist])


def test_extraction_the_same_in_every_environment(base):
    envs = environments(base)
    nets = {k: extract_in(e, cwd, base / "ok" / k) for k, (e, cwd) in envs.items()}
    nets["this_process"] = extracted(CELL).netlist
    assert repeatable(list(nets.values())), {k: sorted(digests([n]))[0][:12] for k, n in nets.items()}


# (name, text in pex.py, its replacement, what the copy then does, the environments it runs in)
DAMAGES = [
    ("callers_environment",
     'return {"HOME": str(work), "PATH": SEALED_PATH, "PDK_ROOT": str(work / "pdk"),\n'
     '            "PDK": PDK_NAME}',
     'import os\n    return dict(os.environ, PDK_ROOT=str(work / "pdk"), PDK=PDK_NAME)',
     "Magic runs with the caller's whole environment", ("home11", "home29")),
    ("rc_where_the_kit_lies", "    rc = kit_tree(work)\n",
     '    kit_tree(work)\n    rc = kit_dir() / KIT_MAGIC / f"{PDK_NAME}.magicrc"\n',
     "Magic reads the kit's magicrc (and so its tech file) where the kit lies",
     ("home11", "kit_elsewhere")),
    ("randomised", 'return [setarch, platform.machine(), "-R", magic,', "return [magic,",
     "Magic runs with the kernel's address randomisation", ("home11",) * 4),
]


@pytest.mark.parametrize("name,old,new,why,envs", DAMAGES, ids=[d[0] for d in DAMAGES])
def test_check_catches_a_damaged_copy(base, name, old, new, why, envs):
    d = damaged(base / name, old, new, why)
    env = environments(base)
    nets = [extract_in(env[k][0], env[k][1], base / name / f"{k}{i}", d) for i, k in enumerate(envs)]
    assert not repeatable(nets)


def test_check_raises_on_a_missing_netlist(base):
    with pytest.raises(AssertionError):
        repeatable([extracted(CELL).netlist, base / "no_such_netlist.spice"])


def test_extraction_fails_without_magic(base):
    env, cwd = environments(base)["home11"]
    bare = base / "bin_without_magic"
    bare.mkdir(exist_ok=True)
    with pytest.raises(RuntimeError, match="not on PATH"):
        extract_in(dict(env, PATH=str(bare)), cwd, base / "nomagic")


def test_case_c_pex_home():
    """tests/fixtures/cases/c-pex-home/run.sh: linkpad_clamp_rc_lv extracted by
    `python -m linkpad.cli pex` on a clone of the committed tree with an 11- and a 29-character
    HOME, and with PDK_ROOT as a link of another length: the three netlists must be the same."""
    r = subprocess.run(["bash", str(ROOT / "tests" / "fixtures" / "cases" / "c-pex-home" / "run.sh")],
                       cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "same netlist three times" in r.stdout
