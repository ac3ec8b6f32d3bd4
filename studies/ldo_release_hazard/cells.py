"""Two variants of the rendered schematic for studies/ldo_release_hazard/run.sh.
lockout_alone keeps only the enable logic and the lockout, with 1 kOhm on VOUT; lockout_unused ties the NAND's UG
inputs to EN, so the lockout still turns but the regulator runs from EN alone.
usage: cells.py CELLS FOLDER"""
import sys
from pathlib import Path

cells, folder = Path(sys.argv[1]), Path(sys.argv[2])
text = cells.read_text()
start = text.index(".subckt ldo")
end = text.index(".ends ldo", start)
lines = text[start:end].splitlines()
alone = [lines[0]] + [line for line in lines[1:]
                      if line.split() and line.split()[0].startswith(("XMie", "XMu", "XRu", "XRd", "XRh", "XCu",
                                                                      "XMna", "XMii"))]
alone.append("Rvo VOUT VSS 1k")
(folder / "cells_lockout_alone.spice").write_text(text[:start] + "\n".join(alone) + "\n" + text[end:])
unused = text
for old, new in (("XMna2 ENB UG ", "XMna2 ENB EN "), ("XMna4 NA UG ", "XMna4 NA EN ")):
    if unused.count(old) != 1:
        sys.exit(f"cells.py: {old!r} is not in {cells} once")
    unused = unused.replace(old, new)
(folder / "cells_lockout_unused.spice").write_text(unused)
