"""Measurements of the bazlc oscillator: core fit, tone sidebands and phase-noise estimate."""
