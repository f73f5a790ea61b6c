"""Damage a copy of a netlist text, for the planted-fault tests."""
import re

_DEV = re.compile(r"^([xXmM]\S+)\n\+ (.*)\n\+ (\S+)\n\+ (.*)\n", re.M)


def remove_devices_gated_by(text: str, gates: set[str], kind: str = "nmos") -> str:
    def drop(m):
        d, g, s, b = m.group(2).split()
        return "" if g in gates and kind in m.group(3) else m.group(0)
    return _DEV.sub(drop, text)


def swap_gates(text: str, a: str, b: str) -> str:
    def swap(m):
        d, g, s, body = m.group(2).split()
        g = {a: b, b: a}.get(g, g)
        return f"{m.group(1)}\n+ {d} {g} {s} {body} \n+ {m.group(3)}\n+ {m.group(4)}\n"
    return _DEV.sub(swap, text)
