# ----------------------------------------------------------------
# __main__.py: python -m megquad
# ----------------------------------------------------------------
import sys

from megquad.cli import main

sys.exit(main())
