"""Transistor sizing by the paper's method: critical-path chains, cell path
benches, the sweeps (``make size``), their report, and the even-node
contention check of the chosen widths."""
