import os
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    layout = pya.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        print(f"render: {gds} has no cell {cell}", file=sys.stderr)
        return 1

    # one row a block, with the MIM footprint that it holds
    from legrid.tech import Tech
    mim = layout.find_layer(*Tech().layer("MIM"))
    rows, total = [], top.dbbox()
    for instance in top.each_inst():
        child = instance.cell
        box = instance.dbbox()
        plates = pya.Region()
        if mim is not None:
            own = pya.Region(child.begin_shapes_rec(mim))
            for place in instance.cell_inst.each_cplx_trans():
                plates.insert(own.transformed(place))
        rows.append((child.name, box.width(), box.height(), box.width() * box.height(),
                     plates.merged().area() * layout.dbu ** 2))
    if not rows:
        print(f"render: {cell} places no block", file=sys.stderr)
        return 1
    lines = [f"{'block':<22}{'width um':>10}{'height um':>11}{'area um2':>11}{'MIM um2':>10}"]
    for name, across, up, area, capacitor in rows:
        lines.append(f"{name:<22}{across:>10.1f}{up:>11.1f}{area:>11.0f}{capacitor:>10.0f}")
    lines.append(f"{'blocks':<22}{'':>10}{'':>11}{sum(r[3] for r in rows):>11.0f}{sum(r[4] for r in rows):>10.0f}")
    lines.append(f"{'ldo':<22}{total.width():>10.1f}{total.height():>11.1f}{total.width() * total.height():>11.0f}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if globals().get("table"):
        with open(table, "w") as handle:
            handle.write(text)

    # picture with the kit's layer colours
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, int(width), int(height))
    print(f"render: wrote {png}")
    return 0


sys.path.insert(0, root)
from legrid.batch import finish  # noqa: E402

finish(main)
