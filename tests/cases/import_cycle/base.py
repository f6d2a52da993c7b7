"""Planted import circle, the bottom module, which reaches back up only at call time."""


def lowest():
    from top import middle
    return middle
