"""Measurement, trim and bench code of the vilvec vector modulator."""
