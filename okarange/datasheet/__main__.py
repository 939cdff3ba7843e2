# Datasheet command

import sys

from okarange.datasheet.page import main

if __name__ == "__main__":
    sys.exit(main())
