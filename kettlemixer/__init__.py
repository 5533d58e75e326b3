"""Measurement and sizing code of the kettlemixer IP."""
