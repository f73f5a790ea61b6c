"""Place and route (ORFS, platform ihp-sg13g2) of the generator's netlists.

Designs are ORFS design folders under ``pnr/`` (``config.mk``,
``constraint.sdc``; shared settings in ``pnr/flow.mk``); outputs go to
``build/pnr/<design>/``.  Modules: ``design`` reads the structural Verilog,
``odbdump`` reads the routed database (run under ``openroad -python``),
``integrity`` and ``parity`` check it, ``schematic`` assembles the LVS
reference, ``flow`` runs ORFS, ``signoff`` runs kit DRC/LVS on the merged
GDS, ``sta`` times it, ``metrics`` reads the router log, ``report`` writes
``reports/pnr.md``.
"""
