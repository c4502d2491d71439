# ============================================================================
# __main__.py  Command line of the datasheet generator
# ============================================================================

import sys

from .generate import main

sys.exit(main())
