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
| each cell's drive: by logical effort from fan-out and wire load (`DRIVE=auto`, the default), or one drive forced (`DRIVE=1\|2\|4`, design `<tree><n>_<style>_d<drive>`) | `src/wuprefix/tree/drives.py` | `adders DRIVE=`, `adder DRIVE=` | drives section of `reports/logic.md` |
| stick diagrams (format: `sticks/FORMAT.md`); drafts not yet in the catalogue in `sticks/drafts/` (not built) | `sticks/<cell>.stick` | — | — |
| layout: template, stick compiler, grid router, pin shapes | `src/wuprefix/layout/` | `cells`, `pictures` | `build/cells/<cell>.{gds,cdl,png}`, `reports/cells_sheet.png` |
| kit DRC, LVS, XOR vs kit cells, pin access, abutment | `src/wuprefix/verify/` | `drc`, `lvs`, `xor`, `access`, `layout-report` | `build/verify/`, `reports/layout.md` |
| OpenROAD `pin_access` on every LEF view, 7 x phases × 4 y phases × R0/MX | `src/wuprefix/verify/router_access.py` | `router-access` | `build/verify/router_access/` |
| LEF views (SITE DoubleSite, one MACRO per cell) from the GDS; LEF-vs-GDS check | `src/wuprefix/layout/lef.py`, `src/wuprefix/verify/lefcheck.py` | `lef`, `lefcheck` | `views/wuprefix_sites.lef`, `views/<cell>/<cell>.lef` |
| Magic extraction (C with coupling kept; why not R+C: module doc), extracted truth tables at three corners | `src/wuprefix/verify/extract.py` | `extract` | `build/extract/`, `reports/extracted.md` |
| Liberty (NLDM 7×7 on the kit's grid; typ, slow, fast) by ngspice on the extracted netlists, one loop deck per arc; dynamic arcs, protocol and every arc's side-input vector in the file header: precharge wave of the tree, arcs and legal states, vector table, decks, characterisation, writer | `src/wuprefix/liberty/{wave,arcs,vectors,decks,characterise,write,generate}.py` | `lib` | `views/wuprefix_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` |
| worst legal side-input state of every arc, written into the vector table | `src/wuprefix/liberty/screen.py` | `arc-vectors` | `src/wuprefix/liberty/vectors.py` |
| arc re-simulation (one arc per cell and corner vs its table, own vector) | `src/wuprefix/liberty/check.py` | `test` | — |
| Magic against klayout-pex on one cell (needs Python 3.12 at `PY312`) | `src/wuprefix/liberty/pexcheck.py` | `pex-check` | `reports/pex_check.md` |
| project cells against kit cells (area, delay, leakage) | `src/wuprefix/liberty/compare.py` | `views-report` | `reports/views.md` |
| sizing sweeps by the paper's method (17 min); the chosen widths read back by `src/wuprefix/netlists/chosen.py` | `src/wuprefix/sizing/` | `size` | `sizing.json`, `reports/sizing.md` |
| drives 2 and 4 (the last step of `make size`, 30 min alone): each style's pull-up measured on the chains of the adder built at that drive, domino check, equal-path check, every pin's input capacitance | `src/wuprefix/sizing/drive_sweep.py` | `size-drives` | `sizing.json` (`wpre_2`, `wpre_4`, `wclk_p_*`, `pin_fF`, `drive_evidence`), drives section of `reports/sizing.md` |
| even-node contention at the precharge transition | `src/wuprefix/sizing/contention.py` | `contention` | `reports/contention.md` |
| damage suite: planted faults on copies of cells of all three styles (input swap on an asymmetric cell, node cut inside a series stack), each caught by its check, with a control per cell and check | `src/wuprefix/verify/damage.py` | `damage` | `reports/damage.md` |
| place and route: ORFS design folders (`config.mk`, `constraint.sdc`; shared settings `pnr/flow.mk`, pins `pnr/pins.tcl`); the four 8-bit adders and an every-cell block; netlist integrity, row parity, kit DRC and LVS on the merged GDS, OpenSTA with the SPEF (≈ 8 min on 3 cores) | `pnr/`, `src/wuprefix/pnr/` | `pnr` | `build/pnr/<design>/`, `reports/pnr.md`, `reports/pnr_<adder>.png` |
| the answer: each routed 8-bit adder (domino, D3L, odd/even, static) simulated in ngspice with its extracted cells and the routed wiring's SPEF at typ, slow and fast (delays, energy per add with the clock tree apart, E·D, leakage, area); the 64-bit critical path of each dynamic style as a chain of extracted cells with wires estimated from the routed adders; even-node contention in the routed odd/even adder with its planted fault; the paper's Tables I and II beside them; CI's reduced bench on unrouted netlists with estimated wires | `src/wuprefix/compare/` | `compare` (`compare-report` rewrites the report from its results) | `reports/compare.md`, `reports/compare.json`, `reports/compare_energy_delay.png` |
| one adder end to end: netlist, gate-level checks, place and route with sign-off (die grown from `pnr/adder/floorplan.mk`, folder from `pnr/adder/*.in`), comparison-row hook `ADDER_COMPARE` | `mk/adder.mk`, `src/wuprefix/tree/check.py`, `src/wuprefix/pnr/{adder,designs}.py`, `pnr/adder/` | `adder N= TREE= STYLE= [DRIVE=]` | `build/pnr/designs/<design>/`, `build/pnr/<design>/` |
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
`make compare` is the last stage of `make` (43 min on 3 cores); on
its own it routes the adders again first when they are missing or older
than the sticks, LEF views, sizing or `pnr/` settings, so after a cell change
`make compare` alone regenerates the answer.  It is not part of `make test`,
which runs its reduced bench instead (`tests/test_compare.py`): the D3L and
odd/even 8-bit adders — the generator's netlists, not routed, every net
wired as a π from the wire model of the committed full run — simulated at
typ on the delay vectors, every output checked against the sum, both
delays measured within the phase, precharge delay at most evaluation delay,
every table figure traced to the run;
and it traces every figure of the committed `reports/compare.md` to the
committed `reports/compare.json`.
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
from the netlist, all spacings from the rule table.  Columns sit as close as
a contact beside a gate allows (0.255 µm); Metal1 is routed on that grid,
a gate-column point (and a gate contact with its poly pad) drawn shifted to
one side so two nets keep the Metal1 space (`layout/grid.py`,
`layout/route.py`).  Devices wider than a template band (NMOS 0.90 µm, PMOS
0.98 µm) are parallel fingers in the netlist too, so LVS compares like with
like.  Both halves carry devices: a dynamic cell has its pull-down (and
data-driven pull-up) below and its keeper and output inverter above, the
node X crossing the VDD rail on the inverter's gate poly; the XOR-type
cells put the pull-up above and bring its gates down on poly risers.  Pins
are their nets' Metal1, as in the kit's cells: a pin short of two Via1
access points in its worst placement (the router's view,
`layout/access_points.py`) is widened on free grid points.  The clock
inverters and buffers are single-row, as the kit's.  DRC-clean, LVS-matched,
clean in an abutment array with kit cells, and reached by OpenROAD's
`pin_access` in every placement (`verify/router_access.py`).
Status in `reports/layout.md`: every cell of the catalogue.  A cell of drive
2 or 4 draws each copy of its pull-down (and pull-up) with internal nodes of
its own, one or two copies per half, every gate on a poly line through the
rail, so the copies need no wiring between their stacks.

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
| `wp_st_xor2_1`, `wp_st_buf_1`, `wp_st_bufdual_1` | sum XOR (NOR + AOI21, as the kit's), input buffers (X, and X/XN) | static CMOS |
| `wp_dom_clkinv_{1,2,4,8}` | domino clock-tree inverters | static CMOS |
| `wp_{dom,d3l}_{gg,gp}_2`, `wp_oe_{gg,gp}_{first,odd,even}_2`, `wp_st_xor2_{2,4}` | the dot operators at drive 2 and the sum XOR at drives 2 and 4 (pull-down as *d* copies of the drive-1 one, pull-up measured per drive: `reports/sizing.md`); the propagate cells and the drive-4 dots are not drawn yet (`UNMET.md`, drafts in `sticks/drafts/`) | as their drive-1 cells |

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
