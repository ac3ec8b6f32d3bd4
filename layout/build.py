import os
import sys
import traceback

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, root)


def arrays(primitives):
    # cells by name, or one cell described in a JSON file (-rd spec=FILE)
    described = globals().get("spec")
    if described:
        return [primitives.load_spec(described)]
    return [primitives.cell(name) for name in globals().get("cell_list", "").split(",") if name]


def main():
    try:
        import laygo2
    except ImportError as error:
        print(f"layout: laygo2 does not import in KLayout's Python ({error}); run make setup", file=sys.stderr)
        return 1
    from importlib.metadata import version
    print(f"layout: laygo2 {version('laygo2')} from {os.path.dirname(laygo2.__file__)}")

    from legrid.tech import LegridError, kit_name
    try:
        kit_name()
        from legrid import export, primitives
        made = []
        for array in arrays(primitives):
            name = array.name
            design = array.layout()
            layout, top = export.to_layout(design, name)
            made.append((name, layout))
        if "ldo" in globals().get("top_list", "").split(","):
            from layout import ldo
            made.append(("ldo", ldo.layout()))
        os.makedirs(out, exist_ok=True)
        for name, layout in made:
            partial = os.path.join(out, name + ".partial.gds")
            layout.write(partial)
            os.replace(partial, os.path.join(out, name + ".gds"))
            print(f"layout: wrote {os.path.join(out, name + '.gds')}")
    except LegridError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    except Exception:
        traceback.print_exc()
        return 1
    return 0


from legrid.batch import finish  # noqa: E402

finish(main)
