import re

from legrid.tech import LegridError

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def names(cell, key, value):
    if isinstance(value, str) or not isinstance(value, (list, tuple)) or not value:
        raise LegridError(f"{cell}: {key} must be a list of names, not {value!r}")
    for item in value:
        if not isinstance(item, str) or not NAME.fullmatch(item):
            raise LegridError(f"{cell}: {key} holds {item!r}, which is not a net name")
    twice = [item for index, item in enumerate(value) if item in value[:index]]
    if twice:
        raise LegridError(f"{cell}: {key} names {twice[0]} twice")
    return tuple(value)


def cell_name(name):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LegridError(f"name {name!r} is not a cell name")
    return name


def spec_label(spec, required, optional):
    """The spec's name for messages, once the spec is an object with every required key and no other."""
    if not isinstance(spec, dict):
        raise LegridError(f"a spec must be a JSON object, not {type(spec).__name__}")
    label = spec.get("name") if isinstance(spec.get("name"), str) else "spec"
    missing = [key for key in required if key not in spec]
    if missing:
        raise LegridError(f"{label}: the key {', '.join(missing)} is missing")
    unknown = sorted(key for key in spec if key not in required + optional)
    if unknown:
        raise LegridError(f"{label}: the key {', '.join(unknown)} is unknown; "
                          f"the keys are {', '.join(required + optional)}")
    return label
