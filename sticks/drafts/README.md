# Drafts: drive-4 dot operators, drawn but not in the catalogue

Stick files of the dot operators at drive 4 (two pull-down copies per half,
four pull-up copies), each compiled on the template and routed, checked
with pull-up widths of an earlier drive sweep (minimum keeper, before the
keeper scaled with the drive); `make cells` does not build this folder.
They wait for the propagate cells at drive 4 (those at drive 2 are drawn):
with drive-1 propagate cells the paper's criterion (precharge no slower
than evaluation) had no solution in the D3L adder built at drive 4, so the
drive-4 pull-up could not be sized (UNMET.md `drives`).  `wp_oe_gg_even_4` is not drawn.
