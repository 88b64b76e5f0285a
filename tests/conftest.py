# ------------------------------------------------------------
# conftest.py  Test path setup for the measure package
# ------------------------------------------------------------

import sys
from pathlib import Path

# Put the checkout ahead of site-packages so plain `pytest` (not only
# `python3 -m pytest`) imports this tree's measure package.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
