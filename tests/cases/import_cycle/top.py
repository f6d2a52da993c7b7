"""Planted import circle: top imports middle, middle imports base, and base imports top inside a function."""

import middle
