# The answer: routed 8-bit adders and the 64-bit critical path compared

Written by `make compare` (`wuprefix.compare`) from the run's own results (`compare.json` beside this file; plan `full`). Every adder is the routed layout of `make pnr`, simulated in ngspice with its cells' extracted parasitics and the routed wiring's. The paper's figures are quoted from F. Frustaci, M. Lanuzza, P. Zicari, S. Perri, P. Corsonello, "Designing High-Speed Adders in Power-Constrained Environments", IEEE Trans. Circuits Syst. II, vol. 56, no. 2, pp. 172-176, Feb. 2009 (Tables I and II; Table II normalised to domino here), read from its text at report time; its corners are TT 25 °C, SS 125 °C, FF −55 °C in a 90 nm 1 V process, 64-bit adders.

## typ (mos_tt, 1.20 V, 25 °C)

| quantity | domino | D3L | odd/even | static (kit) | D3L/dom | odd/even/dom | static (kit)/dom | paper D3L/dom (T. I) | paper D3L/dom (T. II) | paper new/dom (T. II) |
|---|---|---|---|---|---|---|---|---|---|---|
| evaluation delay (ps) | 976 | 970 | 911 | 892 | 0.99 | 0.93 | 0.91 | 1.16 | 1.16 | 1.05 |
|   of which clock-tree insertion (ps) | 243 | — | — | — |  |  |  |  |  |  |
| precharge delay (ps) | 625 | 888 | 857 | — | 1.42 | 1.37 | — | 1.20 | 1.18 | 1.06 |
| outputs low after precharge (ps) | 780 | 1038 | 1008 | — | 1.33 | 1.29 | — |  |  |  |
| energy per add (pJ) | 1.280 | 1.026 | 1.017 | 0.377 | 0.80 | 0.79 | 0.29 | 0.78 | 0.78 | 0.67 |
|   of which clock tree (pJ) | 0.360 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 pJ | 0.00 pJ |
|   clock tree share (%) | 28.1 | 0.0 | 0.0 | 0.0 |  |  |  | 0 % | 0 % | 0 % |
|   of which input drivers (pJ) | 0.000 | 0.000 | 0.000 | 0.113 |  |  |  |  |  |  |
| E·D (pJ·ps) | 1250 | 995 | 926 | 337 | 0.80 | 0.74 | 0.27 | 0.91 | 0.91 | 0.71 |
| leakage, outputs low (µA) | 0.007 | 0.007 | 0.007 | 0.006 | 1.06 | 1.03 | 0.97 |  | 1.04 | 0.96 |
| leakage, outputs high (µA) | 0.014 | 0.045 | 0.033 | 0.063 | 3.24 | 2.37 | 4.48 |  |  |  |
|   clock tree, outputs low (µA) | 0.001 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 µA | 0.00 µA |
| cell area (µm²) | 1230.2 | 1455.1 | 1212.0 | 466.3 | 1.18 | 0.99 | 0.38 |  | 1.27 | 1.09 |
| routed core area (µm²) | 11278 | 11278 | 11278 | 11278 | 1.00 | 1.00 | 1.00 |  |  |  |

- domino: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x1, 0xff), last net G1_1.
- D3L: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- odd/even: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- static (kit): evaluation worst for (0x7f, 0x1) at S[7].

## slow (mos_ss, 1.08 V, 125 °C)

| quantity | domino | D3L | odd/even | static (kit) | D3L/dom | odd/even/dom | static (kit)/dom | paper D3L/dom (T. I) | paper D3L/dom (T. II) | paper new/dom (T. II) |
|---|---|---|---|---|---|---|---|---|---|---|
| evaluation delay (ps) | 1519 | 1525 | 1426 | 1398 | 1.00 | 0.94 | 0.92 | 1.17 | 1.18 | 1.08 |
|   of which clock-tree insertion (ps) | 374 | — | — | — |  |  |  |  |  |  |
| precharge delay (ps) | 1041 | 1445 | 1392 | — | 1.39 | 1.34 | — | 1.17 | 1.19 | 1.08 |
| outputs low after precharge (ps) | 1295 | 1686 | 1634 | — | 1.30 | 1.26 | — |  |  |  |
| energy per add (pJ) | 1.015 | 0.812 | 0.800 | 0.300 | 0.80 | 0.79 | 0.30 | 0.82 | 0.82 | 0.73 |
|   of which clock tree (pJ) | 0.285 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 pJ | 0.00 pJ |
|   clock tree share (%) | 28.1 | 0.0 | 0.0 | 0.0 |  |  |  | 0 % | 0 % | 0 % |
|   of which input drivers (pJ) | 0.000 | 0.000 | 0.000 | 0.090 |  |  |  |  |  |  |
| E·D (pJ·ps) | 1542 | 1239 | 1141 | 420 | 0.80 | 0.74 | 0.27 | 0.96 | 0.96 | 0.79 |
| leakage, outputs low (µA) | 0.040 | 0.037 | 0.037 | 0.029 | 0.91 | 0.91 | 0.73 |  | 1.02 | 0.93 |
| leakage, outputs high (µA) | 0.039 | 0.088 | 0.068 | 0.104 | 2.26 | 1.74 | 2.65 |  |  |  |
|   clock tree, outputs low (µA) | 0.005 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 µA | 0.00 µA |
| cell area (µm²) | 1230.2 | 1455.1 | 1212.0 | 466.3 | 1.18 | 0.99 | 0.38 |  | 1.27 | 1.09 |
| routed core area (µm²) | 11278 | 11278 | 11278 | 11278 | 1.00 | 1.00 | 1.00 |  |  |  |

- domino: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x1, 0xff), last net G1_1.
- D3L: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- odd/even: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- static (kit): evaluation worst for (0x7f, 0x1) at S[7].

## fast (mos_ff, 1.32 V, −40 °C)

| quantity | domino | D3L | odd/even | static (kit) | D3L/dom | odd/even/dom | static (kit)/dom | paper D3L/dom (T. I) | paper D3L/dom (T. II) | paper new/dom (T. II) |
|---|---|---|---|---|---|---|---|---|---|---|
| evaluation delay (ps) | 658 | 647 | 608 | 603 | 0.98 | 0.92 | 0.92 | 1.18 | 1.18 | 1.06 |
|   of which clock-tree insertion (ps) | 166 | — | — | — |  |  |  |  |  |  |
| precharge delay (ps) | 429 | 581 | 560 | — | 1.35 | 1.31 | — | 1.18 | 1.17 | 1.08 |
| outputs low after precharge (ps) | 525 | 678 | 658 | — | 1.29 | 1.25 | — |  |  |  |
| energy per add (pJ) | 1.601 | 1.281 | 1.264 | 0.471 | 0.80 | 0.79 | 0.29 | 0.81 | 0.81 | 0.73 |
|   of which clock tree (pJ) | 0.453 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 pJ | 0.00 pJ |
|   clock tree share (%) | 28.3 | 0.0 | 0.0 | 0.0 |  |  |  | 0 % | 0 % | 0 % |
|   of which input drivers (pJ) | 0.000 | 0.000 | 0.000 | 0.140 |  |  |  |  |  |  |
| E·D (pJ·ps) | 1054 | 829 | 769 | 284 | 0.79 | 0.73 | 0.27 | 0.96 | 0.96 | 0.77 |
| leakage, outputs low (µA) | 0.010 | 0.011 | 0.011 | 0.013 | 1.19 | 1.14 | 1.31 |  | 1.03 | 0.96 |
| leakage, outputs high (µA) | 0.023 | 0.046 | 0.033 | 0.056 | 2.01 | 1.46 | 2.48 |  |  |  |
|   clock tree, outputs low (µA) | 0.002 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 µA | 0.00 µA |
| cell area (µm²) | 1230.2 | 1455.1 | 1212.0 | 466.3 | 1.18 | 0.99 | 0.38 |  | 1.27 | 1.09 |
| routed core area (µm²) | 11278 | 11278 | 11278 | 11278 | 1.00 | 1.00 | 1.00 |  |  |  |

- domino: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x1, 0xff), last net G1_1.
- D3L: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- odd/even: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- static (kit): evaluation worst for (0x7f, 0x1) at S[7].

## Trends of the paper on SG13G2

| trend (paper) | ratio here (over corners) | paper (Table II, normalised) | on SG13G2 |
|---|---|---|---|
| D3L evaluates slower than domino | 0.98–1.00 | 1.16–1.18 | **does not hold** |
| the same, domino timed from the clock at its cells (tree insertion removed) | 1.32–1.33 | 1.16–1.18 | **holds** |
| D3L precharges slower than domino | 1.35–1.42 | 1.17–1.19 | **holds** |
| D3L uses less energy than domino | 0.80 | 0.78–0.82 | **holds** |
| D3L E·D about domino's (0.85–1.10 here) | 0.79–0.80 | 0.91–0.96 | **does not hold** |
| odd/even evaluates faster than D3L | 0.93–0.94 (oe/D3L) | 0.90–0.92 | **holds** |
| odd/even at most 10 % slower than domino | 0.92–0.94 | 1.05–1.08 | **holds** |
| odd/even uses less energy than D3L | 0.98–0.99 (oe/D3L) | 0.86–0.90 | **holds** |
| odd/even has the lowest E·D | 0.73–0.74 | 0.71–0.79 | **holds** |
| odd/even leaks least | 0.91–1.14 | 0.93–0.96 | **does not hold** |
| 64-bit chain: D3L evaluates slower than domino | 0.87–0.89 | 1.16–1.18 | **does not hold** |
| 64-bit chain: odd/even precharges faster than D3L (3- against 6-level chain) | 0.85–0.86 | 0.90–0.92 (oe/D3L) | **holds** |
| 64-bit chain: odd/even evaluates faster than D3L | 0.96–0.97 | 0.90–0.92 (oe/D3L) | **holds** |

Domino's clock tree takes 28.10–28.31 % of its energy per add here (paper, Table I: 27.00–31.00 %).

Precharge delay over evaluation delay of the data-precharged 8-bit adders (at most 1 asked by issue 13): D3L typ 0.916, D3L slow 0.947, D3L fast 0.897, odd/even typ 0.942, odd/even slow 0.976, odd/even fast 0.921.

Why, from the measurements:

- Pull-up widths (`sizing.json`): D3L 1.1 µm, odd/even 0.85 µm, domino clocked PMOS 0.15 µm, keeper 0.15 µm, pull-down reference 0.3 µm (the paper's are in its Sections III and IV).
- Routed wiring capacitance (SPEF, ground + coupling): domino 288 fF, D3L 244 fF, odd/even 261 fF, static (kit) 151 fF.
- Transistor width in each adder (sum of W over its cells' netlists): domino 371 µm, D3L 352 µm, odd/even 353 µm, static (kit) 263 µm; domino's clock tree 31 µm of it.
- 64-bit chain at typ: D3L precharge 1349 ps against odd/even 1151 ps; evaluation 1751 / 1684 ps. From depth 1 on, D3L's precharge front advances 155 ps per level (the six-level chain), odd/even's 91 ps (every second level precharges from two levels below, so the chain is three levels long).

![energy against delay](compare_energy_delay.png)

## 64-bit critical path (extracted cells, estimated wires)

The sizing chain of `reports/sizing.md` (carry path, column 63's propagate chain, input buffers, one load per missing reader) with extracted cells, a wire on every net and, for domino, its clock path from CLK. Per depth: when that level's chain nets have precharged, from the launching edge.

| style | corner | evaluation (ps) | of which clock (ps) | precharge (ps) | eval / dom | pre / dom | last to precharge | depth 0 (ps) | depth 1 (ps) | depth 2 (ps) | depth 3 (ps) | depth 4 (ps) | depth 5 (ps) | depth 6 (ps) | cells / clock cells |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| domino | typ | 1986 | 407 | 891 | 1.00 | 1.00 | G1_1 | 847 | 891 | 881 | 858 | 840 | 829 | 689 | 17 / 21 |
| domino | slow | 3102 | 631 | 1463 | 1.00 | 1.00 | G1_1 | 1393 | 1463 | 1448 | 1412 | 1392 | 1365 | 1136 | 17 / 21 |
| domino | fast | 1317 | 275 | 607 | 1.00 | 1.00 | G1_1 | 569 | 607 | 599 | 584 | 568 | 565 | 469 | 17 / 21 |
| D3L | typ | 1751 | — | 1349 | 0.88 | 1.51 | G6_63 | 373 | 713 | 864 | 1020 | 1176 | 1332 | 1349 | 17 / 0 |
| D3L | slow | 2756 | — | 2204 | 0.89 | 1.51 | G6_63 | 601 | 1157 | 1408 | 1665 | 1922 | 2180 | 2204 | 17 / 0 |
| D3L | fast | 1148 | — | 885 | 0.87 | 1.46 | G6_63 | 252 | 469 | 568 | 671 | 772 | 875 | 885 | 17 / 0 |
| odd/even | typ | 1684 | — | 1151 | 0.85 | 1.29 | G5_31 | 392 | 787 | 831 | 964 | 1038 | 1151 | 1119 | 17 / 0 |
| odd/even | slow | 2635 | — | 1874 | 0.85 | 1.28 | G5_31 | 622 | 1276 | 1343 | 1567 | 1681 | 1874 | 1811 | 17 / 0 |
| odd/even | fast | 1112 | — | 759 | 0.84 | 1.25 | G5_31 | 262 | 518 | 549 | 635 | 685 | 759 | 737 | 17 / 0 |

## Even-node contention in the routed odd/even adder

Each even node on its own pull-up, keeper and pull-down supplies, in the routed adder, over the delay vectors and random vectors with their precharge; through current = at each instant the smaller of the pull-up's and the pull-down's currents, its peak after the warm-up cycle, against the same node's keeper peak. The fault: a copy of the adder whose even nodes lack the extra NMOS.

| corner | adder | even nodes | worst node | through current (µA) | its keeper peak (µA) | nodes over keeper | verdict |
|---|---|---|---|---|---|---|---|
| typ | as routed | 10 | ugg_2_5 (wp_oe_gg_even_1) | 14.12 | 43.18 | 0 | pass |
| typ | no extra NMOS | 10 | ugp_2_6 (wp_oe_gp_even_1) | 80.06 | 44.79 | 10 | caught |
| slow | as routed | 10 | ugg_2_2 (wp_oe_gg_even_1) | 7.66 | 22.20 | 0 | pass |
| slow | no extra NMOS | 10 | ugg_2_3 (wp_oe_gg_even_1) | 42.47 | 22.24 | 10 | caught |
| fast | as routed | 10 | ugg_2_2 (wp_oe_gg_even_1) | 27.98 | 65.12 | 0 | pass |
| fast | no extra NMOS | 10 | ugp_2_5 (wp_oe_gp_even_1) | 116.14 | 59.18 | 10 | caught |

## Verdict

- Against the other dynamic styles: odd/even E·D is 0.73–0.74× domino's and 0.92–0.93× D3L's over 3 corner(s), its evaluation 0.92–0.94× domino's; the data-precharged scheme pays off among dynamic adders.
- Against the static adder of kit cells: odd/even takes 1.01–1.02× its evaluation delay and 2.67–2.70× its energy per add, in 2.60× its cell area. It is not faster, so for a fast 8-bit adder at drive 1 on SG13G2 dynamic logic of this library is not worth it; the drives of issue 16 are the remaining question.
- Routing (quoted from `reports/pnr.md`): the odd/even adder routed with router violations 50 → 2 → 0, kit DRC 0, LVS match, 0 pins without access; its precharge pins add 70.5 µm of wiring (spanning-tree estimate) to 2605 µm routed: the extra precharge wiring routes cleanly.

## How it was measured

- **Netlists**: each routed 8-bit adder (`make pnr`, `build/pnr/<design>/`) as one ngspice netlist: the project cells' Magic extraction (`make extract`: capacitance with coupling kept, as for the Liberty), the kit cells' own transistor netlists (the kit's `sg13g2_stdcell.spice`, copied into `build/compare/kit/` at run time; the kit ships no extracted cell netlists, so the static adder's cells carry no internal parasitics), and the routed wiring from OpenROAD's SPEF (OpenRCX with the platform's rules: every wire resistor, ground and coupling capacitor), joined at the instance pins. Why SPEF merged with the extracted cells rather than one flat Magic or klayout-pex extraction of the routed GDS: the cells stay the netlists the Liberty and the extracted truth tables were made from, the kit cells come from the kit's netlists as asked, and each instance keeps its own supply pins, so the domino clock tree, the static adder's drivers and each even node's pull-up, keeper and pull-down get supply sources of their own; every SPEF pin is checked against the generator's Verilog, which `make pnr` proved equal to the routed design (integrity check, kit LVS on the merged GDS). The power grid's resistance is left out.
- **Drive and load**: every operand bit from an ideal source whose 0–100 % edge is the kit Liberty's smallest characterised input transition (20–80 %) at the corner, into the adder's own input buffers; the static adder, which has none, gets one `wp_st_buf_1` per bit on a supply of its own (its energy counted in the static adder's total and shown apart). Domino's CLK from the same kind of source into its own four-stage tree on its own supply. Every output loaded with `sg13g2_dfrbp_1`'s D pin from the kit Liberty of the corner: typ 1.5495 fF, edge 31.0 ps, slow 1.4633 fF, edge 31.0 ps, fast 1.6516 fF, edge 31.0 ps.
- **Protocol**: each vector of a dynamic adder is preceded by a precharge phase (A = B = 0; CLK low for domino, whose operands change half a phase after CLK falls); the static adder gets the same vectors back to back. Phase length: typ 2.5 ns, slow 4.0 ns, fast 2.0 ns (a net still switching at 95 % of a phase fails the run). Each run starts with one uncounted cycle after the DC operating point.
- **Thresholds**: delays from the 50 % point of the launching edge (the operands; CLK at the domino adder's port, so its clock tree is inside the delay) to the last 50 % crossing in the phase. *Evaluation delay*: the last crossing of any output (S, COUT). *Precharge delay*: the last crossing of any net driven by a dynamic cell (g, p, G, P of every column): when the whole adder is precharged and may evaluate again; *outputs low after precharge* is the same for the outputs, whose static XORs glitch while p and the carries fall at different times. Logic levels read at 95 % of each phase: 1 above 80 %, 0 below 20 % of VDD; every phase's outputs are checked against the sum.
- **Delay vectors** (worst over them): (0xff, 0x1), (0x1, 0xff), (0xff, 0x0), (0x0, 0xff), (0xff, 0xff), (0x80, 0x80), (0x7f, 0x1), (0x0, 0x0) as (A, B): the carry generated at bit 0 through all bits (which also leaves the upper grouped propagates high, the longest precharge chain), all propagate, all generate, the top bit alone, a carry into the top sum bit; the static adder gets each preceded by its neighbour with B[0] flipped.
- **Energy per add**: supply charge × VDD over 208 vectors (200 uniform random, seed 13, plus the delay vectors), each with its precharge, divided by the vector count; the domino clock tree's supply apart. E·D: energy per add × evaluation delay.
- **Leakage**: mean supply current over the last 5 ns of a 20 ns hold in each output state: outputs low (precharged, A = B = 0, CLK low) and outputs high (A = B = 0xff, evaluated; CLK high).
- **Steps**: ngspice print (and largest internal) step 20 ps for delays, 100 ps for energy and leakage; KLU solver, Gear integration (the trapezoidal rule stopped on the domino adder at the fast corner with a too small time step). Checked on the odd/even adder at typ: evaluation delay within 0.5 % of a trapezoidal run at a 5 ps step, energy per add within 0.3 % of a 20 ps run. A deck that stops early ("timestep too small") runs again at half its step; in this run: energy domino slow (2 of 4 parts), energy odd/even typ (1 of 4 parts).
- **Area**: cell and routed core area quoted from `reports/pnr.md`.
- **Wire model of the 64-bit chain** (fitted on 270 routed nets of the three dynamic 8-bit adders): length = 13.0 µm + 4.87 µm × column span + 4.52 µm × (fan-out − 1), R² 0.33; C = 0.322 fF/pin + 0.0787 fF/µm (R² 0.91); R = 36.2 Ω/pin + 0.219 Ω/µm (R² 0.83). The 8-bit nets span at most 4 columns, the 64-bit ones up to 32: the span term is extrapolated. Each chain net is a π (C/2, R, C/2) with all its sinks at the far end (R of its length plus two pin accesses).

Run: 867 s with 6 ngspice processes at a time.

## Matrix of adders: every routed generated adder

Written from `compare_matrix.json` beside this file: one entry per routed design, stored by `make adder` and `make matrix` (`python -m wuprefix.compare --design`). Each design is its routed layout simulated in ngspice with its cells' extracted parasitics and its SPEF, with the benches, stimulus, loads, protocol and thresholds of the 8-bit comparison (*How it was measured*, above). Delay vectors: the 8-bit set at the design's width, checked on its netlist to carry from bit 0 through all bits through every dot level and to ripple its longest precharge chain (*runs* table). Energy per add over the stated vectors (seeded random plus the delay vectors), each with its precharge; fewer random vectors than the 8-bit run's at 16 and 32 bits, for cost. Phases: the 8-bit comparison's up to 16 bits, half a base phase longer per doubling above (`bench.phase_s`); each row's in the *runs* table. Normalised columns: /dom to the domino adder of the same tree and width, /static to the static reference (kit cells, Yosys Kogge–Stone) of the width; — where the reference has no row.

### typ (mos_tt, 1.20 V, 25 °C)

| design | tree | n | style | evaluation (ps) | precharge (ps) | energy per add (pJ) | of which clock tree (pJ) | E·D (pJ·ps) | leakage low (µA) | leakage high (µA) | cell area (µm²) | core area (µm²) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ks8_dom | Kogge-Stone | 8 | domino | 976 | 625 | 1.283 | 0.360 | 1253 | 0.007 | 0.014 | 1230.2 | 11278 |
| ks8_d3l | Kogge-Stone | 8 | D3L | 970 | 888 | 1.029 | 0.000 | 998 | 0.007 | 0.045 | 1455.1 | 11278 |
| ks8_oe | Kogge-Stone | 8 | odd/even | 911 | 857 | 1.020 | 0.000 | 929 | 0.007 | 0.033 | 1212.0 | 11278 |
| ks8_static | Kogge-Stone | 8 | static (kit) | 892 | — | 0.377 | 0.000 | 337 | 0.006 | 0.063 | 466.3 | 11278 |
| bk8_dom | Brent-Kung | 8 | domino | 1189 | 589 | 1.092 | 0.309 | 1298 | 0.006 | 0.013 | 994.3 | 11278 |
| bk8_d3l | Brent-Kung | 8 | D3L | 1103 | 791 | 0.880 | 0.000 | 971 | 0.006 | 0.035 | 1172.1 | 11278 |
| bk8_oe | Brent-Kung | 8 | odd/even | 1056 | 758 | 0.856 | 0.000 | 904 | 0.006 | 0.025 | 961.6 | 11278 |
| hc8_dom | Han-Carlson | 8 | domino | 1109 | 605 | 1.125 | 0.317 | 1248 | 0.006 | 0.013 | 1034.2 | 11278 |
| hc8_d3l | Han-Carlson | 8 | D3L | 1082 | 856 | 0.906 | 0.000 | 980 | 0.006 | 0.037 | 1219.3 | 11278 |
| hc8_oe | Han-Carlson | 8 | odd/even | 1017 | 811 | 0.877 | 0.000 | 891 | 0.006 | 0.027 | 1001.5 | 11278 |
| ks16_dom | Kogge-Stone | 16 | domino | 1269 | 700 | 3.145 | 0.888 | 3993 | 0.015 | 0.031 | 3017.3 | 16112 |
| ks16_d3l | Kogge-Stone | 16 | D3L | 1174 | 1154 | 2.547 | 0.000 | 2992 | 0.017 | 0.127 | 3603.4 | 16112 |
| ks16_oe | Kogge-Stone | 16 | odd/even | 1147 | 959 | 2.579 | 0.000 | 2959 | 0.016 | 0.086 | 3040.9 | 16112 |
| ks16_static | Kogge-Stone | 16 | static (kit) | 1243 | — | 0.815 | 0.000 | 1012 | 0.014 | 0.128 | 1025.1 | 16112 |
| bk16_dom | Brent-Kung | 16 | domino | 1632 | 704 | 2.426 | 0.669 | 3959 | 0.012 | 0.026 | 2104.7 | 16112 |
| bk16_d3l | Brent-Kung | 16 | D3L | 1537 | 957 | 1.955 | 0.000 | 3005 | 0.012 | 0.078 | 2518.4 | 16112 |
| bk16_oe | Brent-Kung | 16 | odd/even | 1442 | 868 | 1.890 | 0.000 | 2725 | 0.012 | 0.055 | 2072.0 | 16112 |
| hc16_dom | Han-Carlson | 16 | domino | 1358 | 725 | 2.606 | 0.703 | 3539 | 0.012 | 0.028 | 2340.6 | 16112 |
| hc16_d3l | Han-Carlson | 16 | D3L | 1316 | 1085 | 2.102 | 0.000 | 2766 | 0.013 | 0.090 | 2801.4 | 16112 |
| hc16_oe | Han-Carlson | 16 | odd/even | 1260 | 964 | 2.089 | 0.000 | 2632 | 0.013 | 0.064 | 2322.4 | 16112 |
| ks32_dom | Kogge-Stone | 32 | domino | 1694 | 805 | 7.503 | 2.084 | 12710 | 0.034 | 0.067 | 7201.4 | 30613 |
| ks32_d3l | Kogge-Stone | 32 | D3L | 1473 | 1436 | 5.910 | 0.000 | 8705 | 0.039 | 0.321 | 8654.7 | 30613 |
| ks32_oe | Kogge-Stone | 32 | odd/even | 1480 | 1149 | 6.085 | 0.000 | 9009 | 0.037 | 0.215 | 7337.4 | 30613 |
| ks32_static | Kogge-Stone | 32 | static (kit) | 1645 | — | 1.782 | 0.000 | 2933 | 0.029 | 0.259 | 2164.6 | 30613 |
| bk32_dom | Brent-Kung | 32 | domino | 2238 | 837 | 4.952 | 1.333 | 11081 | 0.023 | 0.053 | 4314.6 | 30613 |
| bk32_d3l | Brent-Kung | 32 | D3L | 2001 | 1137 | 4.001 | 0.000 | 8007 | 0.026 | 0.168 | 5258.1 | 30613 |
| bk32_oe | Brent-Kung | 32 | odd/even | 1907 | 987 | 3.913 | 0.000 | 7462 | 0.025 | 0.118 | 4332.8 | 30613 |
| hc32_dom | Han-Carlson | 32 | domino | 1723 | 854 | 5.723 | 1.488 | 9859 | 0.026 | 0.057 | 5225.5 | 30613 |
| hc32_d3l | Han-Carlson | 32 | D3L | 1628 | 1403 | 4.680 | 0.000 | 7621 | 0.030 | 0.218 | 6343.1 | 30613 |
| hc32_oe | Han-Carlson | 32 | odd/even | 1590 | 1126 | 4.628 | 0.000 | 7360 | 0.029 | 0.150 | 5283.5 | 30613 |

| design | evaluation /dom | precharge /dom | energy per add /dom | E·D /dom | leakage low /dom | cell area /dom | evaluation /static | energy per add /static | E·D /static | cell area /static |
|---|---|---|---|---|---|---|---|---|---|---|
| ks8_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.09 | 3.40 | 3.72 | 2.64 |
| ks8_d3l | 0.99 | 1.42 | 0.80 | 0.80 | 1.06 | 1.18 | 1.09 | 2.73 | 2.96 | 3.12 |
| ks8_oe | 0.93 | 1.37 | 0.80 | 0.74 | 1.03 | 0.99 | 1.02 | 2.70 | 2.76 | 2.60 |
| ks8_static | 0.91 | — | 0.29 | 0.27 | 0.97 | 0.38 | 1.00 | 1.00 | 1.00 | 1.00 |
| bk8_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.33 | 2.89 | 3.86 | 2.13 |
| bk8_d3l | 0.93 | 1.34 | 0.81 | 0.75 | 1.02 | 1.18 | 1.24 | 2.33 | 2.88 | 2.51 |
| bk8_oe | 0.89 | 1.29 | 0.78 | 0.70 | 1.00 | 0.97 | 1.18 | 2.27 | 2.68 | 2.06 |
| hc8_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.24 | 2.98 | 3.71 | 2.22 |
| hc8_d3l | 0.98 | 1.41 | 0.81 | 0.79 | 1.03 | 1.18 | 1.21 | 2.40 | 2.91 | 2.61 |
| hc8_oe | 0.92 | 1.34 | 0.78 | 0.71 | 1.01 | 0.97 | 1.14 | 2.32 | 2.65 | 2.15 |
| ks16_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.02 | 3.86 | 3.94 | 2.94 |
| ks16_d3l | 0.93 | 1.65 | 0.81 | 0.75 | 1.10 | 1.19 | 0.95 | 3.13 | 2.95 | 3.52 |
| ks16_oe | 0.90 | 1.37 | 0.82 | 0.74 | 1.07 | 1.01 | 0.92 | 3.17 | 2.92 | 2.97 |
| ks16_static | 0.98 | — | 0.26 | 0.25 | 0.91 | 0.34 | 1.00 | 1.00 | 1.00 | 1.00 |
| bk16_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.31 | 2.98 | 3.91 | 2.05 |
| bk16_d3l | 0.94 | 1.36 | 0.81 | 0.76 | 1.07 | 1.20 | 1.24 | 2.40 | 2.97 | 2.46 |
| bk16_oe | 0.88 | 1.23 | 0.78 | 0.69 | 1.04 | 0.98 | 1.16 | 2.32 | 2.69 | 2.02 |
| hc16_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.09 | 3.20 | 3.50 | 2.28 |
| hc16_d3l | 0.97 | 1.50 | 0.81 | 0.78 | 1.09 | 1.20 | 1.06 | 2.58 | 2.73 | 2.73 |
| hc16_oe | 0.93 | 1.33 | 0.80 | 0.74 | 1.06 | 0.99 | 1.01 | 2.56 | 2.60 | 2.27 |
| ks32_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.03 | 4.21 | 4.33 | 3.33 |
| ks32_d3l | 0.87 | 1.78 | 0.79 | 0.68 | 1.15 | 1.20 | 0.90 | 3.32 | 2.97 | 4.00 |
| ks32_oe | 0.87 | 1.43 | 0.81 | 0.71 | 1.11 | 1.02 | 0.90 | 3.41 | 3.07 | 3.39 |
| ks32_static | 0.97 | — | 0.24 | 0.23 | 0.85 | 0.30 | 1.00 | 1.00 | 1.00 | 1.00 |
| bk32_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.36 | 2.78 | 3.78 | 1.99 |
| bk32_d3l | 0.89 | 1.36 | 0.81 | 0.72 | 1.11 | 1.22 | 1.22 | 2.24 | 2.73 | 2.43 |
| bk32_oe | 0.85 | 1.18 | 0.79 | 0.67 | 1.08 | 1.00 | 1.16 | 2.20 | 2.54 | 2.00 |
| hc32_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.05 | 3.21 | 3.36 | 2.41 |
| hc32_d3l | 0.95 | 1.64 | 0.82 | 0.77 | 1.13 | 1.21 | 0.99 | 2.63 | 2.60 | 2.93 |
| hc32_oe | 0.92 | 1.32 | 0.81 | 0.75 | 1.10 | 1.01 | 0.97 | 2.60 | 2.51 | 2.44 |

### slow (mos_ss, 1.08 V, 125 °C)

| design | tree | n | style | evaluation (ps) | precharge (ps) | energy per add (pJ) | of which clock tree (pJ) | E·D (pJ·ps) | leakage low (µA) | leakage high (µA) | cell area (µm²) | core area (µm²) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ks8_dom | Kogge-Stone | 8 | domino | 1519 | 1041 | 1.019 | 0.284 | 1548 | 0.040 | 0.039 | 1230.2 | 11278 |
| ks8_d3l | Kogge-Stone | 8 | D3L | 1525 | 1445 | 0.815 | 0.000 | 1244 | 0.037 | 0.088 | 1455.1 | 11278 |
| ks8_oe | Kogge-Stone | 8 | odd/even | 1426 | 1392 | 0.803 | 0.000 | 1145 | 0.037 | 0.068 | 1212.0 | 11278 |
| ks8_static | Kogge-Stone | 8 | static (kit) | 1398 | — | 0.300 | 0.000 | 420 | 0.029 | 0.104 | 466.3 | 11278 |
| bk8_dom | Brent-Kung | 8 | domino | 1850 | 990 | 0.869 | 0.249 | 1607 | 0.034 | 0.036 | 994.3 | 11278 |
| bk8_d3l | Brent-Kung | 8 | D3L | 1741 | 1282 | 0.699 | 0.000 | 1217 | 0.031 | 0.067 | 1172.1 | 11278 |
| bk8_oe | Brent-Kung | 8 | odd/even | 1655 | 1227 | 0.675 | 0.000 | 1117 | 0.030 | 0.053 | 961.6 | 11278 |
| hc8_dom | Han-Carlson | 8 | domino | 1727 | 1018 | 0.889 | 0.252 | 1536 | 0.035 | 0.036 | 1034.2 | 11278 |
| hc8_d3l | Han-Carlson | 8 | D3L | 1703 | 1389 | 0.720 | 0.000 | 1226 | 0.032 | 0.071 | 1219.3 | 11278 |
| hc8_oe | Han-Carlson | 8 | odd/even | 1593 | 1313 | 0.692 | 0.000 | 1101 | 0.031 | 0.056 | 1001.5 | 11278 |
| ks16_dom | Kogge-Stone | 16 | domino | 1980 | 1160 | 2.479 | 0.702 | 4908 | 0.094 | 0.086 | 3017.3 | 16112 |
| ks16_d3l | Kogge-Stone | 16 | D3L | 1849 | 1894 | 2.014 | 0.000 | 3724 | 0.088 | 0.230 | 3603.4 | 16112 |
| ks16_oe | Kogge-Stone | 16 | odd/even | 1793 | 1555 | 2.028 | 0.000 | 3637 | 0.088 | 0.172 | 3040.9 | 16112 |
| ks16_static | Kogge-Stone | 16 | static (kit) | 1949 | — | 0.648 | 0.000 | 1263 | 0.063 | 0.213 | 1025.1 | 16112 |
| bk16_dom | Brent-Kung | 16 | domino | 2543 | 1172 | 1.920 | 0.532 | 4881 | 0.069 | 0.071 | 2104.7 | 16112 |
| bk16_d3l | Brent-Kung | 16 | D3L | 2427 | 1558 | 1.552 | 0.000 | 3767 | 0.064 | 0.147 | 2518.4 | 16112 |
| bk16_oe | Brent-Kung | 16 | odd/even | 2263 | 1411 | 1.490 | 0.000 | 3372 | 0.064 | 0.116 | 2072.0 | 16112 |
| hc16_dom | Han-Carlson | 16 | domino | 2118 | 1204 | 2.061 | 0.556 | 4366 | 0.076 | 0.075 | 2340.6 | 16112 |
| hc16_d3l | Han-Carlson | 16 | D3L | 2073 | 1772 | 1.667 | 0.000 | 3455 | 0.070 | 0.169 | 2801.4 | 16112 |
| hc16_oe | Han-Carlson | 16 | odd/even | 1972 | 1559 | 1.645 | 0.000 | 3245 | 0.070 | 0.131 | 2322.4 | 16112 |
| ks32_dom | Kogge-Stone | 32 | domino | 2639 | 1337 | 5.913 | 1.624 | 15603 | 0.216 | 0.187 | 7201.4 | 30613 |
| ks32_d3l | Kogge-Stone | 32 | D3L | 2317 | 2372 | 4.675 | 0.000 | 10833 | 0.206 | 0.573 | 8654.7 | 30613 |
| ks32_oe | Kogge-Stone | 32 | odd/even | 2323 | 1877 | 4.786 | 0.000 | 11119 | 0.206 | 0.421 | 7337.4 | 30613 |
| ks32_static | Kogge-Stone | 32 | static (kit) | 2580 | — | 1.417 | 0.000 | 3655 | 0.132 | 0.433 | 2164.6 | 30613 |
| bk32_dom | Brent-Kung | 32 | domino | 3481 | 1401 | 3.918 | 1.061 | 13641 | 0.139 | 0.141 | 4314.6 | 30613 |
| bk32_d3l | Brent-Kung | 32 | D3L | 3160 | 1858 | 3.173 | 0.000 | 10028 | 0.133 | 0.312 | 5258.1 | 30613 |
| bk32_oe | Brent-Kung | 32 | odd/even | 2991 | 1599 | 3.083 | 0.000 | 9223 | 0.133 | 0.243 | 4332.8 | 30613 |
| hc32_dom | Han-Carlson | 32 | domino | 2695 | 1414 | 4.518 | 1.173 | 12173 | 0.163 | 0.155 | 5225.5 | 30613 |
| hc32_d3l | Han-Carlson | 32 | D3L | 2564 | 2316 | 3.709 | 0.000 | 9509 | 0.156 | 0.396 | 6343.1 | 30613 |
| hc32_oe | Han-Carlson | 32 | odd/even | 2491 | 1841 | 3.647 | 0.000 | 9084 | 0.156 | 0.300 | 5283.5 | 30613 |

| design | evaluation /dom | precharge /dom | energy per add /dom | E·D /dom | leakage low /dom | cell area /dom | evaluation /static | energy per add /static | E·D /static | cell area /static |
|---|---|---|---|---|---|---|---|---|---|---|
| ks8_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.09 | 3.39 | 3.69 | 2.64 |
| ks8_d3l | 1.00 | 1.39 | 0.80 | 0.80 | 0.91 | 1.18 | 1.09 | 2.72 | 2.96 | 3.12 |
| ks8_oe | 0.94 | 1.34 | 0.79 | 0.74 | 0.91 | 0.99 | 1.02 | 2.67 | 2.73 | 2.60 |
| ks8_static | 0.92 | — | 0.29 | 0.27 | 0.73 | 0.38 | 1.00 | 1.00 | 1.00 | 1.00 |
| bk8_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.32 | 2.89 | 3.83 | 2.13 |
| bk8_d3l | 0.94 | 1.29 | 0.80 | 0.76 | 0.89 | 1.18 | 1.25 | 2.33 | 2.90 | 2.51 |
| bk8_oe | 0.89 | 1.24 | 0.78 | 0.70 | 0.89 | 0.97 | 1.18 | 2.25 | 2.66 | 2.06 |
| hc8_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.24 | 2.96 | 3.66 | 2.22 |
| hc8_d3l | 0.99 | 1.36 | 0.81 | 0.80 | 0.90 | 1.18 | 1.22 | 2.40 | 2.92 | 2.61 |
| hc8_oe | 0.92 | 1.29 | 0.78 | 0.72 | 0.90 | 0.97 | 1.14 | 2.30 | 2.62 | 2.15 |
| ks16_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.02 | 3.83 | 3.89 | 2.94 |
| ks16_d3l | 0.93 | 1.63 | 0.81 | 0.76 | 0.93 | 1.19 | 0.95 | 3.11 | 2.95 | 3.52 |
| ks16_oe | 0.91 | 1.34 | 0.82 | 0.74 | 0.93 | 1.01 | 0.92 | 3.13 | 2.88 | 2.97 |
| ks16_static | 0.98 | — | 0.26 | 0.26 | 0.67 | 0.34 | 1.00 | 1.00 | 1.00 | 1.00 |
| bk16_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.30 | 2.96 | 3.86 | 2.05 |
| bk16_d3l | 0.95 | 1.33 | 0.81 | 0.77 | 0.93 | 1.20 | 1.25 | 2.39 | 2.98 | 2.46 |
| bk16_oe | 0.89 | 1.20 | 0.78 | 0.69 | 0.93 | 0.98 | 1.16 | 2.30 | 2.67 | 2.02 |
| hc16_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.09 | 3.18 | 3.46 | 2.28 |
| hc16_d3l | 0.98 | 1.47 | 0.81 | 0.79 | 0.93 | 1.20 | 1.06 | 2.57 | 2.74 | 2.73 |
| hc16_oe | 0.93 | 1.29 | 0.80 | 0.74 | 0.93 | 0.99 | 1.01 | 2.54 | 2.57 | 2.27 |
| ks32_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.02 | 4.17 | 4.27 | 3.33 |
| ks32_d3l | 0.88 | 1.77 | 0.79 | 0.69 | 0.96 | 1.20 | 0.90 | 3.30 | 2.96 | 4.00 |
| ks32_oe | 0.88 | 1.40 | 0.81 | 0.71 | 0.95 | 1.02 | 0.90 | 3.38 | 3.04 | 3.39 |
| ks32_static | 0.98 | — | 0.24 | 0.23 | 0.61 | 0.30 | 1.00 | 1.00 | 1.00 | 1.00 |
| bk32_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.35 | 2.77 | 3.73 | 1.99 |
| bk32_d3l | 0.91 | 1.33 | 0.81 | 0.74 | 0.96 | 1.22 | 1.23 | 2.24 | 2.74 | 2.43 |
| bk32_oe | 0.86 | 1.14 | 0.79 | 0.68 | 0.95 | 1.00 | 1.16 | 2.18 | 2.52 | 2.00 |
| hc32_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.04 | 3.19 | 3.33 | 2.41 |
| hc32_d3l | 0.95 | 1.64 | 0.82 | 0.78 | 0.96 | 1.21 | 0.99 | 2.62 | 2.60 | 2.93 |
| hc32_oe | 0.92 | 1.30 | 0.81 | 0.75 | 0.96 | 1.01 | 0.97 | 2.57 | 2.49 | 2.44 |

### fast (mos_ff, 1.32 V, −40 °C)

| design | tree | n | style | evaluation (ps) | precharge (ps) | energy per add (pJ) | of which clock tree (pJ) | E·D (pJ·ps) | leakage low (µA) | leakage high (µA) | cell area (µm²) | core area (µm²) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ks8_dom | Kogge-Stone | 8 | domino | 658 | 429 | 1.605 | 0.453 | 1056 | 0.010 | 0.023 | 1230.2 | 11278 |
| ks8_d3l | Kogge-Stone | 8 | D3L | 647 | 581 | 1.286 | 0.000 | 832 | 0.011 | 0.046 | 1455.1 | 11278 |
| ks8_oe | Kogge-Stone | 8 | odd/even | 608 | 560 | 1.268 | 0.000 | 772 | 0.011 | 0.033 | 1212.0 | 11278 |
| ks8_static | Kogge-Stone | 8 | static (kit) | 603 | — | 0.471 | 0.000 | 284 | 0.013 | 0.056 | 466.3 | 11278 |
| bk8_dom | Brent-Kung | 8 | domino | 799 | 404 | 1.375 | 0.393 | 1099 | 0.009 | 0.019 | 994.3 | 11278 |
| bk8_d3l | Brent-Kung | 8 | D3L | 734 | 519 | 1.100 | 0.000 | 807 | 0.010 | 0.034 | 1172.1 | 11278 |
| bk8_oe | Brent-Kung | 8 | odd/even | 706 | 496 | 1.063 | 0.000 | 751 | 0.010 | 0.027 | 961.6 | 11278 |
| hc8_dom | Han-Carlson | 8 | domino | 748 | 415 | 1.401 | 0.396 | 1048 | 0.009 | 0.020 | 1034.2 | 11278 |
| hc8_d3l | Han-Carlson | 8 | D3L | 723 | 561 | 1.132 | 0.000 | 818 | 0.010 | 0.036 | 1219.3 | 11278 |
| hc8_oe | Han-Carlson | 8 | odd/even | 681 | 531 | 1.089 | 0.000 | 741 | 0.010 | 0.028 | 1001.5 | 11278 |
| ks16_dom | Kogge-Stone | 16 | domino | 850 | 475 | 3.950 | 1.119 | 3356 | 0.021 | 0.054 | 3017.3 | 16112 |
| ks16_d3l | Kogge-Stone | 16 | D3L | 783 | 751 | 3.176 | 0.000 | 2486 | 0.027 | 0.121 | 3603.4 | 16112 |
| ks16_oe | Kogge-Stone | 16 | odd/even | 766 | 629 | 3.208 | 0.000 | 2458 | 0.025 | 0.089 | 3040.9 | 16112 |
| ks16_static | Kogge-Stone | 16 | static (kit) | 838 | — | 1.017 | 0.000 | 852 | 0.027 | 0.116 | 1025.1 | 16112 |
| bk16_dom | Brent-Kung | 16 | domino | 1094 | 482 | 3.028 | 0.843 | 3313 | 0.017 | 0.040 | 2104.7 | 16112 |
| bk16_d3l | Brent-Kung | 16 | D3L | 1018 | 627 | 2.445 | 0.000 | 2489 | 0.021 | 0.077 | 2518.4 | 16112 |
| bk16_oe | Brent-Kung | 16 | odd/even | 960 | 569 | 2.347 | 0.000 | 2252 | 0.020 | 0.059 | 2072.0 | 16112 |
| hc16_dom | Han-Carlson | 16 | domino | 914 | 492 | 3.261 | 0.884 | 2979 | 0.018 | 0.044 | 2340.6 | 16112 |
| hc16_d3l | Han-Carlson | 16 | D3L | 876 | 709 | 2.628 | 0.000 | 2301 | 0.022 | 0.087 | 2801.4 | 16112 |
| hc16_oe | Han-Carlson | 16 | odd/even | 842 | 634 | 2.593 | 0.000 | 2184 | 0.021 | 0.067 | 2322.4 | 16112 |
| ks32_dom | Kogge-Stone | 32 | domino | 1128 | 544 | 9.432 | 2.614 | 10636 | 0.045 | 0.127 | 7201.4 | 30613 |
| ks32_d3l | Kogge-Stone | 32 | D3L | 975 | 930 | 7.371 | 0.000 | 7184 | 0.061 | 0.299 | 8654.7 | 30613 |
| ks32_oe | Kogge-Stone | 32 | odd/even | 970 | 750 | 7.575 | 0.000 | 7349 | 0.058 | 0.219 | 7337.4 | 30613 |
| ks32_static | Kogge-Stone | 32 | static (kit) | 1107 | — | 2.223 | 0.000 | 2460 | 0.057 | 0.236 | 2164.6 | 30613 |
| bk32_dom | Brent-Kung | 32 | domino | 1497 | 565 | 6.187 | 1.664 | 9263 | 0.034 | 0.083 | 4314.6 | 30613 |
| bk32_d3l | Brent-Kung | 32 | D3L | 1321 | 744 | 4.995 | 0.000 | 6598 | 0.042 | 0.162 | 5258.1 | 30613 |
| bk32_oe | Brent-Kung | 32 | odd/even | 1268 | 649 | 4.854 | 0.000 | 6156 | 0.041 | 0.125 | 4332.8 | 30613 |
| hc32_dom | Han-Carlson | 32 | domino | 1151 | 576 | 7.178 | 1.894 | 8262 | 0.037 | 0.095 | 5225.5 | 30613 |
| hc32_d3l | Han-Carlson | 32 | D3L | 1079 | 911 | 5.840 | 0.000 | 6303 | 0.048 | 0.208 | 6343.1 | 30613 |
| hc32_oe | Han-Carlson | 32 | odd/even | 1055 | 736 | 5.745 | 0.000 | 6063 | 0.046 | 0.155 | 5283.5 | 30613 |

| design | evaluation /dom | precharge /dom | energy per add /dom | E·D /dom | leakage low /dom | cell area /dom | evaluation /static | energy per add /static | E·D /static | cell area /static |
|---|---|---|---|---|---|---|---|---|---|---|
| ks8_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.09 | 3.41 | 3.72 | 2.64 |
| ks8_d3l | 0.98 | 1.35 | 0.80 | 0.79 | 1.19 | 1.18 | 1.07 | 2.73 | 2.93 | 3.12 |
| ks8_oe | 0.92 | 1.31 | 0.79 | 0.73 | 1.14 | 0.99 | 1.01 | 2.69 | 2.72 | 2.60 |
| ks8_static | 0.92 | — | 0.29 | 0.27 | 1.31 | 0.38 | 1.00 | 1.00 | 1.00 | 1.00 |
| bk8_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.33 | 2.92 | 3.87 | 2.13 |
| bk8_d3l | 0.92 | 1.29 | 0.80 | 0.73 | 1.13 | 1.18 | 1.22 | 2.34 | 2.85 | 2.51 |
| bk8_oe | 0.88 | 1.23 | 0.77 | 0.68 | 1.09 | 0.97 | 1.17 | 2.26 | 2.65 | 2.06 |
| hc8_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.24 | 2.98 | 3.69 | 2.22 |
| hc8_d3l | 0.97 | 1.35 | 0.81 | 0.78 | 1.14 | 1.18 | 1.20 | 2.41 | 2.88 | 2.61 |
| hc8_oe | 0.91 | 1.28 | 0.78 | 0.71 | 1.10 | 0.97 | 1.13 | 2.31 | 2.61 | 2.15 |
| ks16_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.01 | 3.89 | 3.94 | 2.94 |
| ks16_d3l | 0.92 | 1.58 | 0.80 | 0.74 | 1.27 | 1.19 | 0.93 | 3.12 | 2.92 | 3.52 |
| ks16_oe | 0.90 | 1.32 | 0.81 | 0.73 | 1.21 | 1.01 | 0.91 | 3.16 | 2.88 | 2.97 |
| ks16_static | 0.99 | — | 0.26 | 0.25 | 1.30 | 0.34 | 1.00 | 1.00 | 1.00 | 1.00 |
| bk16_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.30 | 2.98 | 3.89 | 2.05 |
| bk16_d3l | 0.93 | 1.30 | 0.81 | 0.75 | 1.19 | 1.20 | 1.21 | 2.40 | 2.92 | 2.46 |
| bk16_oe | 0.88 | 1.18 | 0.78 | 0.68 | 1.15 | 0.98 | 1.14 | 2.31 | 2.64 | 2.02 |
| hc16_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.09 | 3.21 | 3.50 | 2.28 |
| hc16_d3l | 0.96 | 1.44 | 0.81 | 0.77 | 1.22 | 1.20 | 1.04 | 2.58 | 2.70 | 2.73 |
| hc16_oe | 0.92 | 1.29 | 0.80 | 0.73 | 1.17 | 0.99 | 1.00 | 2.55 | 2.56 | 2.27 |
| ks32_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.02 | 4.24 | 4.32 | 3.33 |
| ks32_d3l | 0.86 | 1.71 | 0.78 | 0.68 | 1.35 | 1.20 | 0.88 | 3.32 | 2.92 | 4.00 |
| ks32_oe | 0.86 | 1.38 | 0.80 | 0.69 | 1.28 | 1.02 | 0.88 | 3.41 | 2.99 | 3.39 |
| ks32_static | 0.98 | — | 0.24 | 0.23 | 1.26 | 0.30 | 1.00 | 1.00 | 1.00 | 1.00 |
| bk32_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.35 | 2.78 | 3.77 | 1.99 |
| bk32_d3l | 0.88 | 1.32 | 0.81 | 0.71 | 1.25 | 1.22 | 1.19 | 2.25 | 2.68 | 2.43 |
| bk32_oe | 0.85 | 1.15 | 0.78 | 0.66 | 1.20 | 1.00 | 1.15 | 2.18 | 2.50 | 2.00 |
| hc32_dom | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.04 | 3.23 | 3.36 | 2.41 |
| hc32_d3l | 0.94 | 1.58 | 0.81 | 0.76 | 1.30 | 1.21 | 0.98 | 2.63 | 2.56 | 2.93 |
| hc32_oe | 0.92 | 1.28 | 0.80 | 0.73 | 1.24 | 1.01 | 0.95 | 2.58 | 2.46 | 2.44 |

### Runs

| design | energy vectors | carry levels / dot levels | precharge ripple / chain | contention (intact; fault) | phase (ns) | ngspice (s) | wall (s) | digest netlist / SPEF / cells |
|---|---|---|---|---|---|---|---|---|
| ks8_dom | 208 (200 random + 8 delay) | 3 / 3 | 1 / 1 | — | typ 2.5, slow 4, fast 2 | 2098 | 429 (6 jobs) | a2c80606def7 / 41dd6e6037ef / 7e6828f83fbf |
| ks8_d3l | 208 (200 random + 8 delay) | 3 / 3 | 3 / 3 | — | typ 2.5, slow 4, fast 2 | 2646 | 1325 (2 jobs) | 17d4fe4d8c76 / aa3b0443d326 / bf0b83464c9a |
| ks8_oe | 208 (200 random + 8 delay) | 3 / 3 | 2 / 2 | typ: pass; caught | typ 2.5, slow 4, fast 2 | 2354 | 1194 (2 jobs) | 83a323ff2190 / 9ee7e763bc17 / c0f06be54a01 |
| ks8_static | 208 (200 random + 8 delay) | carry from bit 0 through all bits | — | — | typ 2.5, slow 4, fast 2 | 1242 | 627 (2 jobs) | 95861e46ab50 / 35d43a5601a3 / 4a20300c8165 |
| bk8_dom | 208 (200 random + 8 delay) | 4 / 4 | 1 / 1 | — | typ 2.5, slow 4, fast 2 | 3615 | 1814 (2 jobs) | e427c73e17a8 / 51e461f5e6a0 / 7e6828f83fbf |
| bk8_d3l | 208 (200 random + 8 delay) | 4 / 4 | 3 / 3 | — | typ 2.5, slow 4, fast 2 | 2398 | 1203 (2 jobs) | 0d2be120d839 / 0cad2b1c3556 / bf0b83464c9a |
| bk8_oe | 208 (200 random + 8 delay) | 4 / 4 | 2 / 2 | typ: pass; caught | typ 2.5, slow 4, fast 2 | 2744 | 1379 (2 jobs) | 1d6830a6a71f / 802ae4070abf / c0f06be54a01 |
| hc8_dom | 208 (200 random + 8 delay) | 4 / 4 | 1 / 1 | — | typ 2.5, slow 4, fast 2 | 1688 | 292 (6 jobs) | e9788a5fcbd3 / 11826968b823 / 7e6828f83fbf |
| hc8_d3l | 208 (200 random + 8 delay) | 4 / 4 | 3 / 3 | — | typ 2.5, slow 4, fast 2 | 2477 | 1240 (2 jobs) | 573345116a81 / 495674eacbdc / bf0b83464c9a |
| hc8_oe | 208 (200 random + 8 delay) | 4 / 4 | 2 / 2 | typ: pass; caught | typ 2.5, slow 4, fast 2 | 3340 | 1684 (2 jobs) | 6c0a4f15a797 / 9f9c77ed1adc / c0f06be54a01 |
| ks16_dom | 72 (64 random + 8 delay) | 4 / 4 | 1 / 1 | — | typ 2.5, slow 4, fast 2 | 2300 | 1167 (2 jobs) | 5604c5c9cee2 / 203d14d2e3af / 7e6828f83fbf |
| ks16_d3l | 72 (64 random + 8 delay) | 4 / 4 | 4 / 4 | — | typ 2.5, slow 4, fast 2 | 1826 | 929 (2 jobs) | 91dd876267ae / 481757b7ff29 / bf0b83464c9a |
| ks16_oe | 72 (64 random + 8 delay) | 4 / 4 | 2 / 2 | typ: pass; caught | typ 2.5, slow 4, fast 2 | 2581 | 1314 (2 jobs) | 8810fe064371 / 87ab9f79dcd3 / ae140fa93c5d |
| ks16_static | 72 (64 random + 8 delay) | carry from bit 0 through all bits | — | — | typ 2.5, slow 4, fast 2 | 578 | 292 (2 jobs) | 43d32a7afed4 / 9f71f01c29ad / 4a20300c8165 |
| bk16_dom | 72 (64 random + 8 delay) | 6 / 6 | 1 / 1 | — | typ 2.5, slow 4, fast 2 | 1180 | 592 (2 jobs) | 4043011f68db / 56b854ceb22a / 7e6828f83fbf |
| bk16_d3l | 72 (64 random + 8 delay) | 6 / 6 | 4 / 4 | — | typ 2.5, slow 4, fast 2 | 1334 | 670 (2 jobs) | e5dc4710b5b9 / 54c4ea7f82fc / bf0b83464c9a |
| bk16_oe | 72 (64 random + 8 delay) | 6 / 6 | 2 / 2 | typ: pass; caught | typ 2.5, slow 4, fast 2 | 3960 | 1983 (2 jobs) | e3f5dd701f24 / 90b8dad86cec / ae140fa93c5d |
| hc16_dom | 72 (64 random + 8 delay) | 5 / 5 | 1 / 1 | — | typ 2.5, slow 4, fast 2 | 1814 | 917 (2 jobs) | 12f8d777c9f4 / 7c04341713f5 / 7e6828f83fbf |
| hc16_d3l | 72 (64 random + 8 delay) | 5 / 5 | 4 / 4 | — | typ 2.5, slow 4, fast 2 | 1596 | 802 (2 jobs) | 6d9138c53ed5 / 8ba7245f9fcf / bf0b83464c9a |
| hc16_oe | 72 (64 random + 8 delay) | 5 / 5 | 2 / 2 | typ: pass; caught | typ 2.5, slow 4, fast 2 | 4229 | 2123 (2 jobs) | 14203d7b6ccc / 4179d5f4cfb3 / ae140fa93c5d |
| ks32_dom | 40 (32 random + 8 delay) | 5 / 5 | 1 / 1 | — | typ 3.75, slow 6, fast 3 | 7427 | 3718 (2 jobs) | cda73b7b03c6 / 954fdb13b3a5 / 11b446ea972a |
| ks32_d3l | 40 (32 random + 8 delay) | 5 / 5 | 5 / 5 | — | typ 3.75, slow 6, fast 3 | 7628 | 3824 (2 jobs) | b96e448aa9f8 / 5f9bfa814f9e / bf0b83464c9a |
| ks32_oe | 40 (32 random + 8 delay) | 5 / 5 | 3 / 3 | typ: pass; caught | typ 3.75, slow 6, fast 3 | 8955 | 4507 (2 jobs) | 943d2b52c41e / 33dadf26d5e8 / ae140fa93c5d |
| ks32_static | 40 (32 random + 8 delay) | carry from bit 0 through all bits | — | — | typ 3.75, slow 6, fast 3 | 1368 | 692 (2 jobs) | 4cc158a00775 / 49adbf903995 / 4a20300c8165 |
| bk32_dom | 40 (32 random + 8 delay) | 8 / 8 | 1 / 1 | — | typ 3.75, slow 6, fast 3 | 2681 | 1372 (2 jobs) | c3b043408dfa / 8ac6e6576776 / 11b446ea972a |
| bk32_d3l | 40 (32 random + 8 delay) | 8 / 8 | 5 / 5 | — | typ 3.75, slow 6, fast 3 | 5394 | 2700 (2 jobs) | e6ab9fb88aef / b0f7c47906b0 / bf0b83464c9a |
| bk32_oe | 40 (32 random + 8 delay) | 8 / 8 | 3 / 3 | typ: pass; caught | typ 3.75, slow 6, fast 3 | 3483 | 1760 (2 jobs) | 730182fd8e75 / 25479a785d66 / ae140fa93c5d |
| hc32_dom | 40 (32 random + 8 delay) | 6 / 6 | 1 / 1 | — | typ 3.75, slow 6, fast 3 | 4226 | 2124 (2 jobs) | aa3141474332 / 49b93654f081 / 11b446ea972a |
| hc32_d3l | 40 (32 random + 8 delay) | 6 / 6 | 5 / 5 | — | typ 3.75, slow 6, fast 3 | 3868 | 1969 (2 jobs) | 14668cb4cb01 / 21112b6f1a7c / bf0b83464c9a |
| hc32_oe | 40 (32 random + 8 delay) | 6 / 6 | 3 / 3 | typ: pass; caught | typ 3.75, slow 6, fast 3 | 4443 | 2238 (2 jobs) | 1f2e2b5a83a3 / a8cc2ba3cfe2 / ae140fa93c5d |

Rows stale when this section was written (netlist, SPEF or cells changed since their run, or not built here): none.
