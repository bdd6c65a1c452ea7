"""Wangle: gm/ID sizing of the SKY130 receiver tile's baseband at 1.2 V."""

__version__ = "0.1.0"
