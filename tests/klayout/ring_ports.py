import os
import sys

sys.path.insert(0, os.getcwd())

from legrid.checks.ring_ports import main  # noqa: E402

os._exit(main(gds, cell, ports.split(",")))  # noqa: F821
