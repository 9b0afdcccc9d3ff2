"""Auctra filter model."""
