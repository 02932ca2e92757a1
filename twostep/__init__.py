"""Measurement code for the two-step ADC benches."""

LSB_V = 1.0 / 64
CODES = 64
