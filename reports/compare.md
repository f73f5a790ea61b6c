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
