def load_templates():
    from legrid.templates import load_templates as load
    return load()


def load_grids(templates):
    from legrid.grids import load_grids as load
    return load(templates)
