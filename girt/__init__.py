"""Girt fine comparator: tester procedure, fit and model."""
