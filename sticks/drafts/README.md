# Drafts: drive-4 dot operators, drawn but not in the catalogue

Stick files of the dot operators at drive 4 (two pull-down copies per half,
four pull-up copies), each compiled on the template and routed, checked
with pull-up widths of an earlier drive sweep; `make cells` does not build
this folder.  They wait for the propagate cells at drives 2 and 4: without
them the paper's criterion (precharge no slower than evaluation) has no
solution in the D3L adder built at drive 4, so the drive-4 pull-up cannot
be sized (UNMET.md `drives`).  `wp_oe_gg_even_4` is not drawn.
