"""Liberty views of the cells: arcs, characterisation on the extracted
netlists, the Liberty writer, reading back, the arc re-simulation check and
the comparison with the kit's cells."""
