"""pytest set-up: the repository's root is importable (epiguard, characterize, cells)."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for path in (ROOT, os.path.join(ROOT, "cells")):
    if path not in sys.path:
        sys.path.insert(0, path)
