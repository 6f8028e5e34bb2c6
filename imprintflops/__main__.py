import sys

from imprintflops.cli import main

sys.exit(main())
