"""Hash of the netlists that a fit of the loop model comes from."""

import hashlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def digest(root=ROOT):
    """sha256 over spice/*.sp in name order, then layout/tank.py, from which the tank is extracted."""
    root = Path(root)
    paths = sorted((root / "spice").glob("*.sp"), key=lambda path: path.name) + [root / "layout" / "tank.py"]
    if len(paths) < 2 or not all(path.is_file() for path in paths):
        raise FileNotFoundError(f"netlists missing under {root}")
    value = hashlib.sha256()
    for path in paths:
        value.update(path.read_bytes())
    return value.hexdigest()
