#!/usr/bin/env python3
# ==========================================================================
# func.py   two-tone function bench at the trimmed code
# ==========================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goshrx.function import main  # noqa: E402

main("func")
