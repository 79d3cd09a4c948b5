"""Measurements for the FoyRMS benches."""
