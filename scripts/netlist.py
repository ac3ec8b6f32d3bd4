import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from legrid import netlist, primitives  # noqa: E402
from legrid.tech import LegridError, kit_name  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="write the primitive cells' netlists")
    parser.add_argument("--out", default="build/netlist")
    parser.add_argument("--spec", help="one MOS or capacitor array described in a JSON file, instead of named cells")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    if args.spec and args.cells:
        parser.error("give either --spec or cell names")
    try:
        kit_name()
        arrays = [primitives.load_spec(args.spec)] if args.spec else [primitives.cell(name) for name in args.cells or primitives.CELLS]
        texts = {array.name: array.netlist("legrid (scripts/netlist.py)") for array in arrays}
    except LegridError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        netlist.write(Path(args.out) / f"{name}.spice", text)
        print(f"netlist: wrote {args.out}/{name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
