# python3 -m etsdr
import sys

from .cli import main

sys.exit(main())
