"""Loads the project specification spec/library.yaml (path relative to the repository root)."""
from functools import lru_cache
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
SPEC_PATH = ROOT / "spec" / "library.yaml"


@lru_cache(maxsize=1)
def load() -> dict:
    """The parsed specification (fails if the file is missing or is not a mapping)."""
    with open(SPEC_PATH) as f:
        data = yaml.safe_load(f)
    if not isinstance(data, dict) or "template" not in data:
        raise ValueError(f"{SPEC_PATH}: not a library specification (no 'template' key)")
    return data
