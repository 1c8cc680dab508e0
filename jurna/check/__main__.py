import sys

from .prediction import main

sys.exit(main())
