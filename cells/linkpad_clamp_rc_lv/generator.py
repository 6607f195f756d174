"""Generator of linkpad_clamp_rc_lv: draws the cell from tests/cases/linkpad_clamp_rc_lv.toml."""
from pathlib import Path

from linkpad.clamp import build

NAME = "linkpad_clamp_rc_lv"
PARAMS = Path(__file__).resolve().parents[2] / "tests" / "cases" / f"{NAME}.toml"


def generate():
    return build(PARAMS)
