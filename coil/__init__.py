"""Coil solver and optimiser for the putik channel."""

from coil.geometry import GeometryError, Spiral
from coil.chosen import ChosenError, read_chosen

__all__ = ["GeometryError", "Spiral", "ChosenError", "read_chosen"]
