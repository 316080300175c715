"""pytest set-up: the repository's root and cells/ are importable."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "cells"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))
