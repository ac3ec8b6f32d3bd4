def half():
    return 1


def twice():
    from loop import first
    return 2 * first.whole()
