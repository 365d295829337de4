"""Haskew measurement and model code."""
