"""Begora: a stacked-amplifier Pierce crystal oscillator and its brown-out monitor on IHP SG13G2."""
