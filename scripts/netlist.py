import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from legrid import netlist, primitives  # noqa: E402
from legrid.tech import LegridError, kit_name  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="write the primitive cells' netlists")
    parser.add_argument("--out", default="build/netlist")
    parser.add_argument("cells", nargs="*", default=list(primitives.CELLS))
    args = parser.parse_args()
    try:
        kit_name()
        texts = {name: primitives.cell(name).netlist("legrid (scripts/netlist.py)") for name in args.cells}
    except LegridError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        netlist.write(Path(args.out) / f"{name}.spice", text)
        print(f"netlist: wrote {args.out}/{name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
