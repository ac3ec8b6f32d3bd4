from .second import half

QUARTER = half() / 2
