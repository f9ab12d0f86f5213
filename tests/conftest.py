import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cmp_sizes_text():
    return (CASES / "cmp_tap08.yaml").read_text()
