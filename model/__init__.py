"""Flam's phase-domain model."""
