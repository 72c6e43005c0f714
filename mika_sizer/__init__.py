"""Sizing, layout and sign-off of a fully differential OTA on IHP SG13G2."""

__version__ = "0.1.0"
