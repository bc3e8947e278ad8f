"""HIPNEL: a bootstrapped negative level shifter on SKY130."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
