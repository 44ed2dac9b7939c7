import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# the raw-file cases are not committed: their generators write them beside themselves, from
# small decks of ideal sources through ngspice, at the start of every session
GENERATORS = [ROOT / "tests" / "cases" / "make_cases.py",
              ROOT / "tests" / "cases" / "stress" / "make_stress_raw.py"]


def pytest_sessionstart(session):
    for generator in GENERATORS:
        result = subprocess.run([sys.executable, str(generator)], capture_output=True, text=True)
        if result.returncode != 0:
            pytest.exit(f"{generator.name} could not write its cases:\n"
                        f"{result.stdout}{result.stderr}", returncode=1)
