"""Hdl21 modules for every cell, in two forms from one source.

``form="sim"``: X instances of the kit's ``sg13_lv_nmos``/``sg13_lv_pmos``
subcircuits, for ngspice.  ``form="lvs"``: M-prefixed MOS lines of the same
names, which the kit's KLayout LVS deck matches (X lines match nothing).
"""
from __future__ import annotations

import io
from pathlib import Path

import hdl21 as h
import vlsirtools
from ihp_hdl21.pdk_data import IhpMosParams
import ihp_hdl21.primitives as ihp

from ..cells import Cell, DynamicStage, Net, Parallel, Series, StaticStage, cell, dual, leaves
from hdl21.prefix import µ

from .chosen import load_sizes, um
from .sizes import GRID, INV_RATIO, L, Sizes, fingers, microns, require_units

FORMS = ("sim", "lvs")


def _mos_as_m(kit_name: str) -> h.ExternalModule:
    return h.ExternalModule(name=kit_name, port_list=[h.Inout(name=p) for p in "dgsb"],
                            paramtype=IhpMosParams, spicetype=vlsirtools.SpiceType.MOS)


_DEVICES = {
    "sim": {"n": ihp.LV_NMOS, "p": ihp.LV_PMOS},
    "lvs": {"n": _mos_as_m("sg13_lv_nmos"), "p": _mos_as_m("sg13_lv_pmos")},
}


class _Builder:
    """Adds devices and internal nets to one module."""

    def __init__(self, c: Cell, form: str):
        if form not in FORMS:
            raise ValueError(f"unknown netlist form '{form}'; use one of {FORMS}")
        self.m = h.Module(name=c.name)
        self.form = form
        self.nets: dict[str, h.Signal] = {}
        self.count = {"n": 0, "p": 0}
        for p in c.inputs:
            self.nets[p] = self.m.add(h.Input(name=p))
        for p in c.outputs:
            self.nets[p] = self.m.add(h.Output(name=p))
        for p in ("VDD", "VSS"):
            self.nets[p] = self.m.add(h.Inout(name=p))

    def net(self, name: str) -> h.Signal:
        if name not in self.nets:
            self.nets[name] = self.m.add(h.Signal(name=name))
        return self.nets[name]

    def mos(self, kind: str, d: str, g: str, s: str, w: h.Prefixed) -> None:
        require_units(f"{self.m.name} M{kind.upper()}{self.count[kind]}", w)
        body = "VSS" if kind == "n" else "VDD"
        count, each = fingers(kind, microns(w))
        for _ in range(count):
            dev = _DEVICES[self.form][kind](IhpMosParams(w=each * µ, l=L, ng=1, m=1))
            inst = dev(d=self.net(d), g=self.net(g), s=self.net(s), b=self.net(body))
            self.m.add(inst, name=f"M{kind.upper()}{self.count[kind]}")
            self.count[kind] += 1

    def network(self, kind: str, net: Net, top: str, bottom: str, width, prefix: str,
                counter: list[int] | None = None) -> None:
        """Place a series/parallel network between ``top`` and ``bottom``.

        ``width(gate, path_length)`` gives each device's width.  The first
        element of a series sits nearest ``top``.  Copies of one network share
        ``counter``, so each copy's internal nodes get names of their own.
        """
        paths = iter(leaves(net))
        self._place(kind, net, top, bottom, lambda: next(paths), width, prefix,
                    counter if counter is not None else [0])

    def _place(self, kind, net, top, bottom, nextleaf, width, prefix, counter):
        if isinstance(net, str):
            gate, depth = nextleaf()
            self.mos(kind, top, gate, bottom, width(gate, depth))
        elif isinstance(net, Series):
            nodes = [top]
            for _ in net.parts[:-1]:
                nodes.append(f"{prefix}{counter[0]}")
                counter[0] += 1
            nodes.append(bottom)
            for part, a, b in zip(net.parts, nodes, nodes[1:]):
                self._place(kind, part, a, b, nextleaf, width, prefix, counter)
        else:
            for part in net.parts:
                self._place(kind, part, top, bottom, nextleaf, width, prefix, counter)


def pull_up_copies(pre_um: float, drive: int, clocked: bool) -> tuple[int, float]:
    """(copies, width of each) of a drive-``drive`` cell's pull-up network.

    A data-driven pull-up is drawn as the smallest multiple of the drive whose
    devices fit the template's band, so its copies split evenly over the
    cell's pull-down copies (the layout pairs them); a clocked pull-up (one
    device) as the fingers its width needs.
    """
    need, each = fingers("p", pre_um)
    if clocked:
        return need, each
    copies = drive * -(-need // drive)
    return copies, round(round(pre_um / copies / GRID) * GRID, 3)


def _dynamic(b: _Builder, st: DynamicStage, sz: Sizes, drive: int = 1, wn1=None) -> None:
    """Pull-down, pull-up, keeper and skewed inverter of one dynamic stage.

    Drive 1: one pull-down and one pull-up network, a device wider than the
    template's band drawn as parallel fingers sharing its nodes.  Drive d > 1:
    the pull-down is d copies of the drive-1 pull-down (``wn1``: each path of a
    copy one reference device, so the d copies together one d x wn device per
    path, the equal-path rule at that drive) and the pull-up the copies of
    ``pull_up_copies`` (together its measured width); each copy has internal
    nodes of its own, so the layout draws copies side by side with no wiring
    between their stacks.  The inverter's devices stay fingers (no stacks).
    """
    pre = sz.wclk_p if st.clocked else sz.wpre
    if drive == 1:
        b.network("n", st.pdn, st.node, "VSS", lambda g, k: sz.wn * k, f"{st.node}_n")
        b.network("p", st.pun, "VDD", st.node, lambda g, k: pre, f"{st.node}_p")
    else:
        named = [0]
        for _ in range(drive):
            b.network("n", st.pdn, st.node, "VSS", lambda g, k: wn1 * k, f"{st.node}_n", named)
        copies, each = pull_up_copies(microns(pre), drive, st.clocked)
        named = [0]
        for _ in range(copies):
            b.network("p", st.pun, "VDD", st.node, lambda g, k: um(each), f"{st.node}_p", named)
    b.mos("p", st.node, st.out, "VDD", sz.wkeep)                 # keeper
    b.mos("n", st.out, st.node, "VSS", sz.winv_n)                # skewed inverter
    b.mos("p", st.out, st.node, "VDD", sz.winv_n * INV_RATIO)


def _static(b: _Builder, st: StaticStage, sz: Sizes) -> None:
    # As the kit's static cells: a device in series is as wide as a single one
    # (sg13g2_xor2_1 has 0.74 µm NMOS in its two-high stacks), not widened to
    # the equal-path rule the dynamic cells follow.
    b.network("n", st.pdn, st.out, "VSS", lambda g, k: sz.wst_n, f"{st.out}_n")
    b.network("p", dual(st.pdn), "VDD", st.out, lambda g, k: sz.wst_p, f"{st.out}_p")


def chosen_sizes(style: str) -> Sizes:
    """The widths ``make size`` chose (committed ``sizing.json``): what every
    netlist, and so every layout, is drawn with unless a sweep passes its own."""
    return load_sizes(style)


def module(name_or_cell, sizes: Sizes | None = None, form: str = "sim") -> h.Module:
    c = cell(name_or_cell) if isinstance(name_or_cell, str) else name_or_cell
    base = sizes or chosen_sizes(c.style)
    b = _Builder(c, form)
    for st in c.stages:
        if isinstance(st, DynamicStage):
            _dynamic(b, st, base.scaled(c.drive, c.dynamic), c.drive, base.wn)
        else:
            # A static stage may carry its own drive (a buffer's 1x first stage).
            _static(b, st, base.scaled(st.drive or c.drive, c.dynamic))
    return b.m


def netlist_text(name_or_cell, sizes: Sizes | None = None, form: str = "sim") -> str:
    buf = io.StringIO()
    h.netlist(module(name_or_cell, sizes, form), buf, fmt="spice")
    return buf.getvalue()


def write(name: str, folder: Path, sizes: Sizes | None = None) -> dict[str, Path]:
    """Write ``<cell>.spice`` (sim) and ``<cell>.cdl`` (LVS) atomically."""
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for form, ext in (("sim", "spice"), ("lvs", "cdl")):
        path = folder / f"{name}.{ext}"
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(netlist_text(name, sizes, form))
        tmp.replace(path)
        out[form] = path
    return out
