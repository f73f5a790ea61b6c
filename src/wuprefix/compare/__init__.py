"""The comparison (issue 13): is data-precharged dynamic logic worth it on SG13G2?

Modules, in the order data flows:

* ``spef``      -- reads the routed design's SPEF (OpenRCX);
* ``estimate``  -- the same form for an unrouted netlist, wires from the wire model
  (CI's reduced bench);
* ``netlist``   -- one ngspice netlist per routed adder: extracted project
  cells, the kit's cell netlists, the SPEF's wiring, per-instance supplies;
* ``vectors``   -- delay, energy and leakage vector sets of an n-bit adder;
* ``bench``     -- stimulus, decks, functional check, delays, energy, leakage;
* ``probe``     -- split supplies of an even node, and its planted fault;
* ``contention``-- even-node contention in the routed odd/even adder;
* ``wireload``  -- wire model fitted on the routed 8-bit adders;
* ``chain64``   -- the 64-bit critical-path chains of extracted cells;
* ``run``       -- every job of one run, gathered into one results record;
* ``sensitise`` -- which dot levels and precharge chain a delay vector
  exercises in a generated adder's netlist (any tree, any width);
* ``matrix``    -- the comparison row of any routed generated adder, and of many;
* ``store``     -- reports/compare_matrix.json: the rows, with the digests of
  what each simulated (stale rows are found);
* ``paper``     -- the paper's Tables I and II, read from its text;
* ``tables``    -- the report's rows as data (label, source, format);
* ``report``, ``plot`` -- reports/compare.md and the energy-delay PNG;
* ``matrix_report`` -- the matrix section of reports/compare.md;
* ``trace``     -- reads a report back and traces every table figure.

The benches take any adder netlist with ports A, B, S, COUT (and CLK for a
clocked one) and its SPEF, so other widths, trees and drives reuse them.
"""
