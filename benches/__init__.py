"""Benches of our own that signoff runs as [[bench]] rows of signoff/frill.toml."""
