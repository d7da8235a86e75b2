"""TICAB measurement library."""
