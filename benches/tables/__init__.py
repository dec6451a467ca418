"""Sizing-table sweeps (benches/tables/sweep.py) and their measurement helpers."""
