"""Funistim benches, trim procedure and measurements."""
