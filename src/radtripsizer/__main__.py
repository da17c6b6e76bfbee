# ------------------------------------------------------------------------------
# __main__.py    Entry for python -m radtripsizer
# ------------------------------------------------------------------------------
import sys

from radtripsizer.cli import main

sys.exit(main())
