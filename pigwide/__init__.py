"""Measurement code of the pigwide LNA benches."""
