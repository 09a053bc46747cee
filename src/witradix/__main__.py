import sys

from witradix.cli import main

sys.exit(main())
