import sys

from imprintflops.kitbench import main

sys.exit(main())
