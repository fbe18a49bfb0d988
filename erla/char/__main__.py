"""python3 -m erla.char (see erla/char/cli.py)."""
import sys

from .cli import main

sys.exit(main())
