"""Nervetap bench arithmetic and whole-macro benches."""
