"""Puts the project root (for `import meas`) and tests/cases (for `import synth`) on sys.path."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
for p in (ROOT, CASES):
    if p not in sys.path:
        sys.path.insert(0, p)
