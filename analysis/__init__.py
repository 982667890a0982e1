"""Measurement code for the kethold benches."""
