"""Place and route (ORFS, platform ihp-sg13g2) of the generator's netlists.

Designs are ORFS design folders under ``pnr/`` (``config.mk``,
``constraint.sdc``; shared settings in ``pnr/flow.mk``), or generated from
``pnr/adder/`` for any other adder (``designs``); outputs go to
``build/pnr/<design>/``.  ``adder`` takes one generated adder from netlist
to sign-off (``make adder``), ``matrix`` the whole release matrix
(``make matrix``).  Modules: ``design`` reads the structural Verilog,
``allcells`` writes the every-cell block, ``flow`` runs ORFS, ``odbdump``
reads the routed database (run under ``openroad -python``), ``integrity``
and ``parity`` check it, ``schematic`` assembles the LVS reference,
``signoff`` runs every check (kit DRC/LVS on the merged GDS, ``damage``d
copies), ``sta`` times it, ``metrics`` reads the router log, ``precharge``
measures the odd/even precharge wiring, ``picture`` draws the routing,
``report`` writes ``reports/pnr.md``.
"""
