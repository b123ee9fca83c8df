"""Measurement code of the kispdh benches."""
