"""Sizing study of frill_xor3_dcvspgb_1 on the fixed-driver bench."""
