import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def generated(*command):
    return subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def test_sizing_deck_is_current():
    assert generated("sizing/gmid.py", "deck") == (ROOT / "sizing" / "gmid.sp").read_text()
