"""SKY130 layout primitives for reconfigurable continuous-time delta-sigma modulators"""

__version__ = "0.1.0"
