import sys

from oltherm.cli import main

sys.exit(main())
