import sys

from ithaca.cli import main

sys.exit(main())
