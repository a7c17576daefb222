"""Sizing study of the XOR3 cells on the fixed-driver bench."""
