"""Sukvane clock generator: benches, measurements and loop model."""
