"""Measurements and link calculations for the Belcoil benches."""
