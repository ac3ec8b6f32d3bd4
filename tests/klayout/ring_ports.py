import os
import sys

sys.path.insert(0, os.getcwd())

from legrid.batch import finish  # noqa: E402
from legrid.checks.ring_ports import main  # noqa: E402

finish(lambda: main(gds, cell, well, substrate))  # noqa: F821
