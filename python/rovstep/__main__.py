"""Entry point of ``python3 -m rovstep``."""

import sys

from .cli import main

sys.exit(main())
