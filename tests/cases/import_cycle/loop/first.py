from loop.second import half


def whole():
    return 2 * half()
