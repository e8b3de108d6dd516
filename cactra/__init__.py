"""Cactra measurement code."""
