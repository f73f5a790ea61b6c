# Stick-diagram format (`sticks/<cell>.stick`)

One file per cell, hand-written.  `#` starts a comment.  Statements, one per line:

| statement | meaning |
|---|---|
| `cell <name>` | first statement; the cell in `src/wuprefix/cells.py` |
| `lower.n: <tokens>` | NMOS diffusion row of the lower half (next to the bottom VSS rail) |
| `lower.p: <tokens>` | PMOS row of the lower half (next to the middle VDD rail) |
| `upper.p: <tokens>` | PMOS row of the upper half (mirrored: next to the VDD rail) |
| `upper.n: <tokens>` | NMOS row of the upper half (next to the top VSS rail) |
| `pin <net>` | the net is a pin (label on its Metal1) |
| `rise <net>` | route the net through the upper half (below) |

A row alternates diffusion and gate tokens, starting and ending on diffusion
(odd count).  Token *k* sits in grid column *k* in every row, so gates written
at the same column in the n and p rows of a half share one poly line (and
under the VDD rail, the p rows of both halves).  A diffusion token is a net
name, or `.` for no diffusion (a diffusion break).  A gate token is the gate
net of one transistor whose two diffusion neighbours are its source and
drain, `.` for none, or `^net` for a poly line of that net crossing the row
with no transistor (its neighbours must be `.`).

Each transistor in the row is matched to one device of the cell's Hdl21
netlist by polarity, gate and the two diffusion nets; every netlist device
must be placed exactly once (wide devices are parallel fingers, written once
per finger).  Widths come from the netlist, never from the stick, so
re-sizing re-draws.  Everything else — spacing, contacts, wells, taps,
rails, and the Metal1 wiring (routed on the template's grid) — is the
compiler's (`src/wuprefix/layout/compile.py`), from the rule table.

Errors name the file and line: e.g.
`sticks/x.stick:4: row 'lower.n' has 6 tokens; a row alternates diffusion and gate and starts and ends on diffusion (odd count)`.

Pin pads are the compiler's too (`src/wuprefix/layout/pads.py`): every
signal pin gets a Metal1 pad in the upper half, sized so that a Via1 lands on
two Metal2/Metal1 track crossings in every placement.  A pin reaches its pad
on poly under the VDD rail: an input gate whose column has no other poly
above it rises in place (write the pull-down where no PMOS sits above it);
any other pin gets an escape column (`^net` in both PMOS rows) at the left
or right edge, whichever routes.

When one Metal1 plane cannot hold a cell's nets, `rise <net>` sends every
gate of that net up through the rail and joins them on the upper half's
Metal1 (its gates then take no contact in the lower channel); a diffusion
of that net reaches the upper half through a `^net` riser written in the
stick (see `wp_st_xor2_1.stick`).
