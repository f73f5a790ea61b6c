# wuprefix-dynamic-study

Is data-precharged dynamic logic worth using for a fast adder on IHP SG13G2,
and does its extra precharge wiring still route cleanly?  This project builds
prefix-adder cells in three styles — clock-precharged **domino**,
conventional **D3L**, and the **odd/even** data-precharged scheme of Frustaci
et al. (the paper is in `../shared/seeds/`) — and takes them through netlists,
simulation, layout, extraction and place-and-route.  1.2 V `sg13_lv_nmos` /
`sg13_lv_pmos`, L = 0.13 µm.

```
make          # set up (own venv), build and report
make test     # every check
```

Needs, as on the `chip` machine: `PDK_ROOT` holding `ihp-sg13g2`, ngspice 45,
iverilog, yosys, klayout, openroad and sta, `FLOW_HOME` holding
OpenROAD-flow-scripts with platform `ihp-sg13g2`, and Python 3.11 at `PY_BASE` (default
`/root/.pyenv/versions/3.11.7/bin/python3.11`).  The Makefile forces
`PDK=ihp-sg13g2`.

## Map of the flow

| stage | where | make target | output |
|---|---|---|---|
| kit paths, corners, tool environment | `src/wuprefix/kit.py` | — | — |
| rule table from the kit's DRC deck | `src/wuprefix/rules.py` | `rules` | `build/rules.json` |
| cell catalogue (networks, logic, protocol) | `src/wuprefix/cells.py` | — | — |
| Hdl21 netlists: SPICE (X) and LVS (M) forms | `src/wuprefix/netlists/` | `netlists` | `build/netlists/<cell>.{spice,cdl}` |
| schematic simulation (truth tables, skew), three corners | `src/wuprefix/spice/` | `simcells` | `reports/cells.md` |
| prefix trees (Kogge–Stone 8–64 bits; Brent–Kung, Han–Carlson 8–32), the odd/even precharge rule per tree (`src/wuprefix/tree/PRECHARGE.md`), Verilog, Icarus benches with a PUN/PDN contention monitor, level and precharge-chain checks, static reference | `src/wuprefix/tree/` | `adders`, `logic-report` | `build/adders/`, `reports/logic.md` |
| stick diagrams (format: `sticks/FORMAT.md`) | `sticks/<cell>.stick` | — | — |
| layout: template, stick compiler | `src/wuprefix/layout/` | `cells`, `pictures` | `build/cells/<cell>.{gds,cdl,png}`, `reports/cells_sheet.png` |
| kit DRC, LVS, XOR vs kit cells, pin access, abutment | `src/wuprefix/verify/` | `drc`, `lvs`, `xor`, `access`, `layout-report` | `build/verify/`, `reports/layout.md` |
| LEF views (SITE DoubleSite, one MACRO per cell) from the GDS; LEF-vs-GDS check | `src/wuprefix/layout/lef.py`, `src/wuprefix/verify/lefcheck.py` | `lef`, `lefcheck` | `views/wuprefix_sites.lef`, `views/<cell>/<cell>.lef` |
| Magic extraction (C with coupling kept; why not R+C: module doc), extracted truth tables at three corners | `src/wuprefix/verify/extract.py` | `extract` | `build/extract/`, `reports/extracted.md` |
| Liberty (NLDM 7×7 on the kit's grid; typ, slow, fast) by ngspice on the extracted netlists, one loop deck per arc; dynamic arcs, protocol and every arc's side-input vector in the file header: precharge wave of the tree, arcs and legal states, vector table, decks, characterisation, writer | `src/wuprefix/liberty/{wave,arcs,vectors,decks,characterise,write,generate}.py` | `lib` | `views/wuprefix_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` |
| worst legal side-input state of every arc, written into the vector table | `src/wuprefix/liberty/screen.py` | `arc-vectors` | `src/wuprefix/liberty/vectors.py` |
| arc re-simulation (one arc per cell and corner vs its table, own vector) | `src/wuprefix/liberty/check.py` | `test` | — |
| Magic against klayout-pex on one cell (needs Python 3.12 at `PY312`) | `src/wuprefix/liberty/pexcheck.py` | `pex-check` | `reports/pex_check.md` |
| project cells against kit cells (area, delay, leakage) | `src/wuprefix/liberty/compare.py` | `views-report` | `reports/views.md` |
| sizing sweeps by the paper's method (17 min); the chosen widths read back by `src/wuprefix/netlists/chosen.py` | `src/wuprefix/sizing/` | `size` | `sizing.json`, `reports/sizing.md` |
| even-node contention at the precharge transition | `src/wuprefix/sizing/contention.py` | `contention` | `reports/contention.md` |
| damage suite: planted faults on copies of cells of all three styles (input swap on an asymmetric cell, node cut inside a series stack), each caught by its check, with a control per cell and check | `src/wuprefix/verify/damage.py` | `damage` | `reports/damage.md` |
| place and route: ORFS design folders (`config.mk`, `constraint.sdc`; shared settings `pnr/flow.mk`, pins `pnr/pins.tcl`); the four 8-bit adders and an every-cell block; netlist integrity, row parity, kit DRC and LVS on the merged GDS, OpenSTA with the SPEF (≈ 28 min on 3 cores) | `pnr/`, `src/wuprefix/pnr/` | `pnr` | `build/pnr/<design>/`, `reports/pnr.md`, `reports/pnr_<adder>.png` |
| one adder end to end: netlist, gate-level checks, place and route with sign-off (die grown from `pnr/adder/floorplan.mk`, folder from `pnr/adder/*.in`), comparison-row hook `ADDER_COMPARE` | `mk/adder.mk`, `src/wuprefix/tree/check.py`, `src/wuprefix/pnr/{adder,designs}.py`, `pnr/adder/` | `adder N= TREE= STYLE=` | `build/pnr/designs/<design>/`, `build/pnr/<design>/` |
| the whole matrix (trees × n ∈ {8, 16, 32} × styles, static reference per n) | `src/wuprefix/pnr/matrix.py` | `matrix` (run by `release` after its gate) | matrix table of `reports/pnr.md`, `reports/logic.md` |
| tests: every test, every marker, nothing skipped (`tests/test_skip_policy.py`) | `tests/` (inputs the project writes: `tests/cases/`; files from elsewhere: `tests/fixtures/`) | `test` (`test-fast` is a developer subset without the `tools` tests; CI never runs it) | — |
| the one list of figures not yet met; CI (`.ci/run`) prints it after the tests | `UNMET.md`, `src/wuprefix/unmet.py` | `release` (refuses while it holds a row, naming the rows) | — |

`make test` routes and signs off the every-cell block (≈ 10 min on 2
cores) and, as the reduced form of the release matrix, one new tree at 16
bits, `bk16_oe`, through `make adder`'s steps (≈ 5 min on 2 cores); the
four 8-bit adders are routed by `make pnr` (part of `make`) and the whole
matrix by `make matrix` (30 designs, hours on 2 cores), not by `make test`,
which would not fit CI's hour on 2 cores.  `make adder N=16 TREE=ks
STYLE=oe` takes ≈ 5 min on 2 cores; a 32-bit Kogge–Stone adder ≈ 1 h on one
core.
What the project has promised and not yet met is listed with required and
measured figures in `UNMET.md`; nothing is skipped in `make test` in its
place.
The widths chosen by `make size` are in the committed `sizing.json`; every
netlist, and so every layout, simulation and extraction, is drawn with them
(`netlists.chosen.load_sizes`).  The starting sizes in
`src/wuprefix/netlists/sizes.py` are only the sweeps' starting point.

## Layout

Double-height cells (7.56 µm, two kit rows, width in 0.48 µm sites): VSS
rails on both edges, VDD in the middle, taps under the rails as in the kit
cells, so kit cells abut above, below and beside.  Each cell is compiled
from its hand-written stick file: diffusion and gate order only; widths come
from the netlist, all spacings from the rule table; Metal1 is routed on a
grid whose pitches are derived from (and checked against) the rules, so any
two nets on different grid points keep the Metal1 space.  Devices wider
than a template band (NMOS 0.90 µm, PMOS 0.98 µm) are parallel fingers in
the netlist too, so LVS compares like with like.  DRC-clean, LVS-matched and
clean in an abutment array with kit cells.  Every signal pin has a Metal1 pad in the upper half (0.57 × 1.13 µm, two
rows of pads), sized and placed from the Via1 rules and the ORFS tracks so
that it offers two Via1 access points in every one of the 56 placement
phases (7 Metal2 x-phases × 4 Metal1 y-phases × R0/MX); the pin reaches it
on poly under the VDD rail (the ntap is broken there).  In `wp_dom_gg_1`,
`wp_dom_p_1` and `wp_oe_gg_even_1` the output inverter and keeper also sit
in the upper half, X crossing on poly.  Where one Metal1 plane cannot hold a
cell's nets (the XOR-type cells `wp_d3l_p_1`, `wp_oe_p_1`, `wp_st_xor2_1`,
whose input nets cross), the upper half is the second wiring plane: a net's
gates rise there on poly and are joined on its Metal1 (`rise` in the stick).
Status in `reports/layout.md`: all 23 cells.

## Cells

Named `wp_<style>_<function>[_variant]_<drive>`.  Every dynamic cell: dynamic
node `X` discharged by an NMOS pull-down network, a minimum keeper (0.15 µm
PMOS) and a skewed output inverter (PMOS/NMOS = 4), so outputs are
non-inverting and low after precharge.

| cell | function | pull-up |
|---|---|---|
| `wp_dom_{gg,gp,g,p}_1` | G = GIK + PIK·GKJ, P = PIK·PKJ, g = a·b, p = a⊕b | clocked PMOS; clocked foot NMOS |
| `wp_d3l_{gg,gp,g,p}_1` | same | data-driven: GIK,PIK / PIK / A / XOR pull-up |
| `wp_oe_{g,p}_1` | g, p of the odd/even adder | as D3L (sized apart) |
| `wp_oe_{gg,gp}_first_1` | first dot of a column | precharge inputs = evaluation inputs |
| `wp_oe_{gg,gp}_odd_1` | odd position ≥ 3 in its column (Kogge–Stone: odd depth) | precharge inputs GIX, PIX from two dots back (Kogge–Stone: depth m−2) |
| `wp_oe_{gg,gp}_even_1` | even position (Kogge–Stone: even depth) | as odd, plus extra NMOS on GIX‖PIX (PIX) at the foot |
| `wp_st_xor2_1`, `wp_st_buf_1`, `wp_st_bufdual_1` | sum XOR, input buffers (X, and X/XN) | static CMOS |
| `wp_dom_clkinv_{1,2,4,8}` | domino clock-tree inverters | static CMOS |

The propagate cell's hazard: with data precharge, A = B = 0 before every
evaluation, so the complement inputs fall while A and B rise.  Domino
applies its data while CLK is low (footed), so skew cannot discharge it.  The
data-driven XOR's pull-up conducts for A = B = 0 *and* for A = B = 1, so a
discharge during a skew window is restored; `reports/cells.md` gives the
skew up to which there is no glitch at all.

Widths always carry units (`0.3*µ`; a bare number is refused), start from
`src/wuprefix/netlists/sizes.py`, and series devices are widened so every
evaluation path has the resistance of one reference NMOS.

Hdl21 7.0 and ihp-hdl21 7.0 load in the project's venv; had they not, a
plain SPICE writer would stand in (it has not been needed).
