"""Sizing and drawing of floating-inverter-amplifier switched-capacitor blocks."""

__version__ = "0.1.0"
