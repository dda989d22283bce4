"""Measurements for the romslicer benches."""
