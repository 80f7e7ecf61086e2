"""kritanh: SKY130 analog layout primitives and a multi-tanh doublet."""

__version__ = "0.1.0.dev0"
