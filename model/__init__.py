from .extract import extract
from .filter import Model, Point

__all__ = ["Model", "Point", "extract"]
