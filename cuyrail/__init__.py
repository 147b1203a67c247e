"""Sizing tool for on-chip regulators on SKY130 5 V devices."""

__version__ = "0.1.0"
