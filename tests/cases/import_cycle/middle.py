"""Planted import circle, middle of three."""

import os

from base import lowest
