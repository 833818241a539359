"""Sizing, netlisting and layout of the CG-CS noise-cancelling LNA on IHP SG13G2."""

__version__ = "0.1.0"
