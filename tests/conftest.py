import os
import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts a stand-in for ngspice on PATH that prints the given text to each stream and exits with the given code."""
    place = tmp_path / "bin"
    place.mkdir()
    monkeypatch.setenv("PATH", f"{place}:{os.environ['PATH']}")

    def make(stdout, stderr, code):
        script = place / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{stdout}END\ncat >&2 <<'END'\n{stderr}END\nexit {code}\n")
        script.chmod(0o755)

    return make
