#!/usr/bin/env python3
# ==========================================================================
# func_full.py   two-tone function bench from power-up with ripple
# ==========================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goshrx.function import main  # noqa: E402

main("func_full", full=True)
