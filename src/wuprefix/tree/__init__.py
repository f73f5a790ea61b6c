"""Prefix-tree adders: tree generators, Verilog netlists and models, checks, report.

Modules: ``prefix`` (tree data structure, precharge wiring), ``kogge_stone``
(generator), ``clock`` (domino clock buffers), ``verilog`` (adder netlists),
``models`` (cell models from the catalogue), ``netcheck`` (levels and
precharge chain recomputed from a netlist), ``sim`` (adder benches), ``cellsim`` (cell-model bench),
``static_ref`` (Yosys static reference), ``build`` (``make adders``),
``report`` (``make logic-report``).
"""
