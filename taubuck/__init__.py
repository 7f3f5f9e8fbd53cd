"""Measurement code for the taubuck benches."""
