"""python3 -m tester RECORD: each pixel's gain from a test-mode record, and the worst pixel."""
import sys

from tester.record import main

sys.exit(main(sys.argv[1:]))
