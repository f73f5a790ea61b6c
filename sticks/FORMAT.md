# Stick-diagram format (`sticks/<cell>.stick`)

One file per cell, hand-written.  `#` starts a comment.  Statements, one per line:

| statement | meaning |
|---|---|
| `cell <name>` | first statement; the cell in `src/wuprefix/cells.py` |
| `frame double` / `frame single` | the template (`src/wuprefix/layout/template.py`); `double` if not given |
| `lower.n: <tokens>` | NMOS diffusion row of the lower half (next to the bottom VSS rail) |
| `lower.p: <tokens>` | PMOS row of the lower half (next to the middle VDD rail) |
| `upper.p: <tokens>` | PMOS row of the upper half (mirrored: next to the VDD rail) |
| `upper.n: <tokens>` | NMOS row of the upper half (next to the top VSS rail) |
| `pin <net>` | the net is a pin (label on its Metal1) |
| `rise <net>` | route the net through the upper half (below) |

A row alternates diffusion and gate tokens, starting and ending on diffusion
(odd count).  Token *k* sits in grid column *k* in every row, so gates written
at the same column in the n and p rows of a half share one poly line (and
under the VDD rail, the p rows of both halves: the gate runs through the rail,
whose tap is broken there).  A diffusion token is a net name, or `.` for no
diffusion (a diffusion break).  A gate token is the gate net of one
transistor whose two diffusion neighbours are its source and drain, `.` for
none, or `^net` for a poly line of that net crossing the row with no
transistor (a *riser*: how a net that is not a gate of both PMOS rows gets
from one half to the other).  A riser may sit beside a diffusion: the
compiler then moves that column pair apart until the poly keeps Gat.d from
the Activ.

Each transistor in the row is matched to one device of the cell's Hdl21
netlist by polarity, gate and the two diffusion nets; every netlist device
must be placed exactly once (wide devices are parallel fingers, written once
per finger).  Widths come from the netlist, never from the stick, so
re-sizing re-draws.  Everything else — spacing, contacts, wells, taps,
rails, and the Metal1 wiring (routed on the template's grid) — is the
compiler's (`src/wuprefix/layout/compile.py`, grid `grid.py`, router
`route.py`), from the rule table.  Columns sit as close as a contact beside a
gate allows; a gate-column Metal1 point (and a gate contact with its poly
pad) is drawn shifted to one side so the other side's column stays free, as
in the kit's cells.  A diffusion taller than the device beside it (a contact
on a narrow device) widens that column pair.

Two frames.  `double` (7.56 µm, two kit rows, site `DoubleSite`): VSS rails
on both edges, VDD in the middle, both halves available.  `single` (3.78 µm,
one kit row on the kit's own `CoreSite`): the lower half alone, VSS below
and VDD above, rails, taps, NWell and pSD as the kit's single-height cells
draw them; only `lower.n` and `lower.p` rows, no `rise` (there is no upper
half).  A one- or two-stage static cell that fills one row (the clock
inverters, the buffers) is drawn single, so it sits at the kit's area with
no empty half (`wp_st_buf_1.stick`).

Errors name the file and line: e.g.
`sticks/x.stick:4: row 'lower.n' has 6 tokens; a row alternates diffusion and gate and starts and ends on diffusion (odd count)`.

Pins are their nets' Metal1, as in the kit's cells (no pads): after routing,
a pin short of two Via1 access points in its worst placement (the model in
`src/wuprefix/layout/access_points.py`, the one `verify/access.py` checks)
takes free grid points beside it until it has them (`layout/pins.py`).  A
pin whose Metal1 is in pieces joined through poly gets a label on each piece.

Where one Metal1 plane cannot hold a cell's nets, `rise <net>` sends every
gate of that net up through the rail and joins them on the upper half's
Metal1 (its gates then take no contact in the lower channel).

A typical dynamic cell draws its pull-down (and data-driven pull-up) in the
lower half and its keeper and output inverter in the upper half, the
dynamic node X rising on the inverter's gate (see `wp_dom_g_1.stick`); a
cell whose pull-up and pull-down have no common gate order puts the pull-up
in the upper half and brings its gates down on risers (`wp_oe_p_1.stick`).
