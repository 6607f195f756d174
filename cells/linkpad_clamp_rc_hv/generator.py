"""Generator of linkpad_clamp_rc_hv: draws the cell from tests/cases/linkpad_clamp_rc_hv.toml."""
from pathlib import Path

from linkpad.clamp import build

NAME = "linkpad_clamp_rc_hv"
PARAMS = Path(__file__).resolve().parents[2] / "tests" / "cases" / f"{NAME}.toml"


def generate():
    return build(PARAMS)
