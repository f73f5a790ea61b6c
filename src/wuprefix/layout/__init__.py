"""Layout: kit layers, stick-diagram parser, double-height template, compiler."""
