"""Dump a routed OpenROAD database to JSON (run by ``openroad -python``).

Reads the ODB named by ``WP_ODB`` and writes ``WP_JSON``: rows, instances
(master, placement, signal pin -> net and
pin centre), ports, per-net routed wirelength,
die and core.  Only the ``odb`` module is used, so this runs in OpenROAD's
own Python; everything that judges the dump is in the project's Python.
"""
import json
import os

import odb

SUPPLY = ("POWER", "GROUND")


def _um(v, dbu):
    return round(v / dbu, 4)


def _box(r, dbu):
    return [_um(r.xMin(), dbu), _um(r.yMin(), dbu), _um(r.xMax(), dbu), _um(r.yMax(), dbu)]


def _inst(inst, dbu):
    m = inst.getMaster()
    x, y = inst.getLocation()
    site = m.getSite()
    pins, where = {}, {}
    for it in inst.getITerms():
        if it.getSigType() in SUPPLY:
            continue
        net = it.getNet()
        pins[it.getMTerm().getName()] = net.getName() if net else None
        box = it.getBBox()
        where[it.getMTerm().getName()] = [_um((box.xMin() + box.xMax()) // 2, dbu),
                                          _um((box.yMin() + box.yMax()) // 2, dbu)]
    return {"pin_xy": where, "master": m.getName(), "x": _um(x, dbu), "y": _um(y, dbu),
            "orient": str(inst.getOrient()), "width": _um(m.getWidth(), dbu),
            "height": _um(m.getHeight(), dbu), "site": site.getName() if site else None,
            "type": str(m.getType()), "pins": pins}


def dump(block):
    dbu = block.getDbUnitsPerMicron()
    rows = []
    for r in block.getRows():
        x, y = r.getOrigin()
        rows.append({"name": r.getName(), "x": _um(x, dbu), "y": _um(y, dbu),
                     "orient": str(r.getOrient()), "site": r.getSite().getName(),
                     "height": _um(r.getSite().getHeight(), dbu)})
    ports, port_xy = {}, {}
    for bt in block.getBTerms():
        if bt.getSigType() in SUPPLY:
            continue
        ports[bt.getName()] = bt.getNet().getName() if bt.getNet() else None
        box = bt.getBBox()
        port_xy[bt.getName()] = [_um((box.xMin() + box.xMax()) // 2, dbu),
                                 _um((box.yMin() + box.yMax()) // 2, dbu)]
    wl = {}
    for net in block.getNets():
        if net.getSigType() in SUPPLY:
            continue
        w = net.getWire()
        wl[net.getName()] = _um(w.getLength(), dbu) if w else 0.0
    return {"top": block.getName(), "die": _box(block.getDieArea(), dbu),
            "core": _box(block.getCoreArea(), dbu), "rows": rows,
            "insts": {i.getName(): _inst(i, dbu) for i in block.getInsts()},
            "ports": ports, "port_xy": port_xy, "wirelength": wl}


def main():
    db = odb.dbDatabase.create()
    odb.read_db(db, os.environ["WP_ODB"])
    out = os.environ["WP_JSON"]
    with open(out + ".tmp", "w") as fh:
        json.dump(dump(db.getChip().getBlock()), fh, indent=1, sort_keys=True)
    os.replace(out + ".tmp", out)


main()
