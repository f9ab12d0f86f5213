"""python3 -m torsiz: the torsiz command."""

import sys

from .cli import main

sys.exit(main())
