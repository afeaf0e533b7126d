"""Measurement scripts for the gunradar mixer sign-off."""
