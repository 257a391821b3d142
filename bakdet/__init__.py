"""Benches, measurements and model of the bakdet pseudo energy detector."""
