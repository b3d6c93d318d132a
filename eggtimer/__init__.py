"""Sizing tool for Pierce oscillators with AlN contour-mode resonators."""
