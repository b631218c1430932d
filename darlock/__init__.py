"""Sizing, layout and sign-off of injection-locked frequency dividers on IHP SG13G2."""

__version__ = "0.1.0"
