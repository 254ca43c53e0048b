"""`python -m hoard_bias` runs the same entry point as the `hoard-bias` console script."""

import sys

from hoard_bias.cli import main

sys.exit(main())
