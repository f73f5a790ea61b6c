"""ngspice benches: truth tables, skew, and figures read from the kit's Liberty."""
