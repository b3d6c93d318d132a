import sys

from eggtimer.cli import main

sys.exit(main())
