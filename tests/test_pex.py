"""Magic extraction is repeatable: the same GDS gives the same netlist, byte for byte, in any
folder, so `make all` on a fresh clone re-measures the committed datasheets exactly (issue 9).
Damaged copy: Magic run as before (address randomisation on, the caller's environment)."""
import hashlib
from pathlib import Path

from conftest import BUILD, built, extracted
from linkpad.verify.pex import run_pex

# linkpad_lvds_bias: ~2000 resistors, and three randomised runs gave three netlists
CELL = "linkpad_lvds_bias"


def digests(netlists):
    return {hashlib.sha256(Path(n).read_bytes()).hexdigest() for n in netlists}


def repeatable(netlists) -> bool:
    return len(digests(netlists)) == 1


def test_extraction_repeatable_in_another_folder():
    first = extracted(CELL).netlist
    other = run_pex(built(CELL), CELL, BUILD / "t_pex" / "a_folder_with_a_longer_name" / CELL)
    assert repeatable([first, other.netlist])


def test_repeatability_check_catches_randomised_magic():
    runs = [run_pex(built(CELL), CELL, BUILD / "t_pex" / f"random{i}" / CELL, repeatable=False).netlist
            for i in range(3)]
    assert not repeatable(runs)
