"""Hdl21 cell generators: the LVS reference and the simulation netlists."""
