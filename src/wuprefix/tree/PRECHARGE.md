# The odd/even precharge rule for Kogge–Stone, Brent–Kung and Han–Carlson trees

Code: `prefix.py` (`_precharge_source`, `Tree.chain`, `needs_extra_nmos`,
`variant`); checks: `netcheck.py` (`level_errors`, `variant_errors`,
`late_evaluation_errors`) and the contention monitor of the cell models
(`models.py`, run by every adder bench in `sim.py`).  Tree formulas: `kogge_stone.py`, `brent_kung.py`, `han_carlson.py`.

## Kogge–Stone: the paper's rule

Frustaci et al. (the paper in `/work/shared/seeds/`, Sec. IV, eq. (5) and
Fig. 7) take the precharge inputs of the dot at depth m of column i from depth
m − 2 of the same column, G/P of the group (i, x) with x = i − 2^(m−2) + 1, and
give the nodes of even depth extra NMOS devices driven by those precharge
inputs, because their precharge inputs fall one dot level before their
evaluation inputs; the first dot of a column uses g_i, p_i for both.  Read the
paper for the argument; below is what it becomes for any prefix tree.

## Two dots back in the same column

In a Kogge–Stone column the dots sit at depths 1, 2, 3, … without a gap, and
"depth m − 2" and "the dot two places before this one in its column" are the
same signal.  In Brent–Kung and Han–Carlson they are not:

- **Depth.**  Depths here are evaluation depths: a dot is one level below its
  deeper operand (`prefix.grow`).  A Brent–Kung down-sweep dot sits at its
  operand's depth + 1, not at its sweep step; a Han–Carlson even column's one
  dot sits one below G_{i−1,0}.
- **Columns skip depths.**  Brent–Kung column 5 of an 8-bit adder holds dots
  at depths 1 and 3; column 13 of a 16-bit adder at depths 1 and 5.  The
  column's signal "at depth m − 2" of the dot at depth 3 is the depth-1 dot,
  i.e. its own upper operand: taken literally, the depth rule would make that
  node a conventional D3L node under an odd/even name (11 of the 32-bit
  Brent–Kung adder's dots), and the depth parity would pick its variant from a
  number that says nothing about when its inputs fall.
- **The precharge only ripples along a column.**  A dot's precharge inputs
  always come from its own column, so when a node's output falls during
  precharge depends on its position in the column, never on the other
  columns or on the depth.

So the rule, for every tree: the dot at **position j** of its column (j = 1
for the column's first dot) takes its precharge inputs from the column's
signal at position j − 2, which is the upper operand of the dot that made its
own upper operand (`_precharge_source`); j = 1 (first-node cell) takes g_i,
p_i, its own evaluation inputs, and j = 2 takes g_i, p_i as well (position 0).
In Kogge–Stone position = depth and this is the paper's rule unchanged.

Why the cell's assumptions (`cells.py`, `_gg_upstream`) hold: the precharge
signal (i, x) is the upper operand of the dot that computed the upper operand
(i, k), so GIK = GIX + PIX·GXK and PIK = PIX·PXK with x > k, for every tree.
The same fact keeps the evaluation phase free of contention: GIK or PIK can
rise only one dot after GIX or PIX has, and either one of those turns the
pull-up off.

## Which nodes need the extra NMOS

Precharge chain of a signal (`Tree.chain`): 0 for g, p; 1 + the chain of the
node's precharge source otherwise (1 for a domino node).  Once A = B = 0, a
signal that is high falls exactly after its chain's number of dot levels (its
whole precharge source column is then high too), whatever the data; so chain
is a fall time.  Position j gives chain ⌈j/2⌉, in every tree: the odd/even
precharge chain of an adder is ⌈(most dots in one column)/2⌉ against the
most dots in one column for conventional D3L.

A node's pull-up turns on when its precharge inputs fall (chain of the
precharge source); its pull-down is surely off when

- gg, PDN = GIK + PIK·GKJ: the upper operand has fallen (chain of the upper);
- gp, PDN = PIK·PKJ: either operand has fallen (the smaller of the two chains).

A cell needs the extra NMOS (the even variant) exactly when its precharge
inputs fall earlier than its pull-down is surely off (`needs_extra_nmos`).
With position j: precharge chain ⌈(j−2)/2⌉ against ⌈(j−1)/2⌉ for the upper
operand, so **even j needs the extra NMOS and odd j does not** — the node
parity is the position parity, not the depth parity.  For gp the lower
operand could in principle lower the bar; on every built gp cell of the three
trees (n = 2 … 69) it does not, and the gg and gp cells of a node get the same
variant (`tests/test_tree.py` checks this).  Brent–Kung column 5 of the 8-bit
adder, dot at depth 3, is position 2: even variant, though its depth is odd.

Where a variant's assumptions would not hold the generator does not build it:
the first dot of a column has no upstream signal distinct from its operands
and is always the first-node cell (the D3L form with g_i, p_i); a non-first
cell on a column's first dot is a netlist error (`level_errors`).

## How it is checked

- `level_errors` (from the netlist, not the tree): every odd/even precharge pin
  carries the signal two dots back along the GIK/PIK chain of its own column;
  first-node cells only on a column's first dot.  Planted fault: one node fed
  from one dot back (the "m − 1" feed) — caught, for each tree.
- `variant_errors` (from the netlist): precharge chains recomputed from the
  wiring; the even variant iff precharge inputs fall before the PDN is surely
  off.  Catches both a missing and an unneeded extra NMOS.
- `late_evaluation_errors` (from the netlist): no data-precharged cell can
  evaluate against its pull-up.  For each cell, with its pull-up on (odd/even
  odd node: GIX = PIX = 0), an input may be high only if the cell driving it
  could have evaluated with those nets low (a data-precharged driver needs its
  PDN to conduct; primary inputs and static cells may be anything); the cell's
  PDN must then still be off.  It holds because GIK and PIK are computed from
  GIX, PIX (above), so an odd node's GIK, PIK, GKJ arcs never start with
  GIX = PIX = 0, and the Liberty characterises no such state
  (`src/wuprefix/liberty/vectors.py`).  Every tree, every width 2–69, every
  style (`tests/test_tree.py`); also run by `make adder`.  Planted faults: an
  odd gg node's GIX, PIX from the lower operand's column, an odd gp node's PIX
  on the G net — each caught, for each tree.
- Contention in simulation: every dynamic stage of the cell models counts the
  time its PDN and PUN conduct together (longer than a quarter of a cell
  delay; cells one unit late each).  Every adder bench (exhaustive at 8 bits,
  corner + random above, precharge phase before each vector) must see none.
  Planted fault: an even node built with the odd cell (no extra NMOS) — the
  sum stays right, the monitor counts the fights, for each tree.
- The transistor-level bench of the lone even cell at the precharge
  transition is `sizing/contention.py` (`make contention`); the routed-adder
  version belongs to `make compare` (UNMET `compare-contention-adder`).
