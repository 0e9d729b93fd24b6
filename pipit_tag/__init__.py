"""Benches, measurements and the screen model of pipit-tag."""
