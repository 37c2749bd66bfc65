"""Durac trim procedure (test floor and benches share it)."""
