"""Measurements for the canary-therm benches."""
