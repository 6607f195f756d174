import json
import os
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "tests"
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def load_cases(name):
    with open(ROOT / "tests" / "cases" / f"{name}.toml", "rb") as f:
        return tomllib.load(f)["case"]


_cache = {}


def cached(key, fn):
    """Run fn once per key per worker; results also land in build/tests/results/ for reports."""
    if key not in _cache:
        _cache[key] = fn()
        out = BUILD / "results"
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{key}.json").write_text(json.dumps(_cache[key], indent=1, default=str))
    return _cache[key]
