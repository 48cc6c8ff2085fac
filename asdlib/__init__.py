"""Whetra dual-rail ASD-CMOS / ASDDL standard-cell library for IHP SG13G2 (package root)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
