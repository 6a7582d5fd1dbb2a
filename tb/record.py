"""Check and figure records of the logic's cocotb cases, one JSON object a line."""

import json
import os
from pathlib import Path

RECORD_ENV = "AUBCLK_RECORD"


class Record:
    def __init__(self, case, path=None):
        path = path or os.environ.get(RECORD_ENV)
        if not path:
            raise RuntimeError(f"{RECORD_ENV} names no record file")
        self.path = Path(path)
        self.case = case
        self.failed = []

    def _write(self, entry):
        with self.path.open("a") as stream:
            stream.write(json.dumps({"case": self.case, **entry}) + "\n")

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self._write({"check": name, "passed": passed, "detail": "" if passed else str(detail)})
        if not passed:
            self.failed.append(f"{name}: {detail}")
        return passed

    def figure(self, name, value):
        self._write({"figure": name, "value": value})

    def verdict(self):
        """Fail the cocotb test when any check of the case failed."""
        assert not self.failed, "; ".join(self.failed)


def read(path):
    """Records of a run, or an empty list when the file was never written."""
    path = Path(path)
    if not path.exists():
        return []
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise ValueError(f"{path}:{number} is not a record") from None
        if not isinstance(entry, dict) or "case" not in entry or not ("check" in entry or "figure" in entry):
            raise ValueError(f"{path}:{number} is not a record")
        entries.append(entry)
    return entries
