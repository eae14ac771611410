"""Measurements of adc8 runs."""
