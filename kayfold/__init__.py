"""Kayfold measurement and model code."""
