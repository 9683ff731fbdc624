import sys

from prodtest.cli import main

sys.exit(main())
