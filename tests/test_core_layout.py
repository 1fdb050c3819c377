"""The built core against LU.b and the wide-metal spacing rule (make layout first)."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "build" / "layout" / "sdm_core.gds"

LU_B_UM = 20.0


@pytest.fixture(scope="module")
def figures():
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(CORE), "sdm_core"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def test_core_is_built():
    assert CORE.is_file(), "run make layout first"


def test_core_lu_b(figures):
    assert figures["lub_max_um"] <= LU_B_UM


def test_core_wide_metal_space(figures):
    assert figures["wide_space_margin_um"] >= 0
