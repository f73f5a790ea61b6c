"""ngspice benches, characterisation and Liberty."""
