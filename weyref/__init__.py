"""Weyref nanowatt voltage and current reference."""
