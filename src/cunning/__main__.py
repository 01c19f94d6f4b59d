"""python -m cunning: the command line of the primitives"""

import sys

from .cli import main

sys.exit(main())
