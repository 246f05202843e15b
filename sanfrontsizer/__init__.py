"""sanfrontsizer: sizes and draws a SiPM macro-pixel readout channel on sky130A."""

__version__ = "0.1.0"
