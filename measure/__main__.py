# ------------------------------------------------------------
# __main__.py  Entry point for python3 -m measure
# ------------------------------------------------------------

import sys

from .cli import main

sys.exit(main())
