"""Puts python/ on sys.path; CASES is the folder of the tests' own input decks."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

CASES = Path(__file__).resolve().parent / "cases"
