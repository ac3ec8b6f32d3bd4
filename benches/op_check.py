import argparse
import math
import os
import re
import sys
from pathlib import Path

VOUT_LOW = 1.1
VOUT_HIGH = 1.3

# what ngspice-45 prints once gmin and source stepping have failed, whether or not the transient that follows is
# allowed to run
FALLBACK = ("Transient op started", "Transient op finished", "Transient op failed",
            "The operating point could not be simulated")


def problems(log):
    """Why a run's operating point cannot be used, from the text of its log: empty when it is a solution with VOUT
    (printed as op_vout_v) in range."""
    found = [f"ngspice says: {note}" for note in FALLBACK if note in log]
    values = re.findall(r"^op_vout_v\s*=\s*(\S+)\s*$", log, re.M)
    if len(values) != 1:
        return found + [f"the log has {len(values)} lines op_vout_v, not one"]
    try:
        vout = float(values[0])
    except ValueError:
        return found + [f"op_vout_v = {values[0]} is not a number"]
    if not (math.isfinite(vout) and VOUT_LOW <= vout <= VOUT_HIGH):
        found.append(f"VOUT at the operating point is {values[0]} V, outside {VOUT_LOW} to {VOUT_HIGH} V")
    return found


def main():
    parser = argparse.ArgumentParser(description="fails a bench run whose operating point is not a solution or "
                                                 "leaves VOUT out of range; reads run.log in $SIGNOFF_DIR")
    parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("op_check: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"op_check: {log} is missing")
    found = problems(log.read_text(errors="replace"))
    if found:
        sys.exit("op_check: " + "; ".join(found))


if __name__ == "__main__":
    main()
