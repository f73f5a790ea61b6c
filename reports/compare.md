# The answer: routed 8-bit adders and the 64-bit critical path compared

Written by `make compare` (`wuprefix.compare`) from the run's own results (`compare.json` beside this file; plan `full`). Every adder is the routed layout of `make pnr`, simulated in ngspice with its cells' extracted parasitics and the routed wiring's. The paper's figures are quoted from F. Frustaci, M. Lanuzza, P. Zicari, S. Perri, P. Corsonello, "Designing High-Speed Adders in Power-Constrained Environments", IEEE Trans. Circuits Syst. II, vol. 56, no. 2, pp. 172-176, Feb. 2009 (Tables I and II; Table II normalised to domino here), read from its text at report time; its corners are TT 25 °C, SS 125 °C, FF −55 °C in a 90 nm 1 V process, 64-bit adders.

## typ (mos_tt, 1.20 V, 25 °C)

| quantity | domino | D3L | odd/even | static (kit) | D3L/dom | odd/even/dom | static (kit)/dom | paper D3L/dom (T. I) | paper D3L/dom (T. II) | paper new/dom (T. II) |
|---|---|---|---|---|---|---|---|---|---|---|
| evaluation delay (ps) | 979 | 947 | 911 | 892 | 0.97 | 0.93 | 0.91 | 1.16 | 1.16 | 1.05 |
|   of which clock-tree insertion (ps) | 249 | — | — | — |  |  |  |  |  |  |
| precharge delay (ps) | 641 | 880 | 874 | — | 1.37 | 1.36 | — | 1.20 | 1.18 | 1.06 |
| outputs low after precharge (ps) | 791 | 1027 | 1024 | — | 1.30 | 1.29 | — |  |  |  |
| energy per add (pJ) | 1.306 | 1.028 | 1.031 | 0.377 | 0.79 | 0.79 | 0.29 | 0.78 | 0.78 | 0.67 |
|   of which clock tree (pJ) | 0.377 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 pJ | 0.00 pJ |
|   clock tree share (%) | 28.9 | 0.0 | 0.0 | 0.0 |  |  |  | 0 % | 0 % | 0 % |
|   of which input drivers (pJ) | 0.000 | 0.000 | 0.000 | 0.113 |  |  |  |  |  |  |
| E·D (pJ·ps) | 1279 | 974 | 939 | 337 | 0.76 | 0.73 | 0.26 | 0.91 | 0.91 | 0.71 |
| leakage, outputs low (µA) | 0.007 | 0.007 | 0.007 | 0.006 | 1.06 | 1.03 | 0.97 |  | 1.04 | 0.96 |
| leakage, outputs high (µA) | 0.014 | 0.047 | 0.033 | 0.063 | 3.38 | 2.38 | 4.49 |  |  |  |
|   clock tree, outputs low (µA) | 0.001 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 µA | 0.00 µA |
| cell area (µm²) | 1433.4 | 1585.8 | 1342.7 | 466.3 | 1.11 | 0.94 | 0.33 |  | 1.27 | 1.09 |
| routed core area (µm²) | 11278 | 11278 | 11278 | 11278 | 1.00 | 1.00 | 1.00 |  |  |  |

- domino: evaluation worst for (0xff, 0x1) at COUT; precharge worst after (0x1, 0xff), last net G1_1.
- D3L: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- odd/even: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x1, 0xff), last net G3_4.
- static (kit): evaluation worst for (0x7f, 0x1) at S[7].

## slow (mos_ss, 1.08 V, 125 °C)

| quantity | domino | D3L | odd/even | static (kit) | D3L/dom | odd/even/dom | static (kit)/dom | paper D3L/dom (T. I) | paper D3L/dom (T. II) | paper new/dom (T. II) |
|---|---|---|---|---|---|---|---|---|---|---|
| evaluation delay (ps) | 1524 | 1489 | 1425 | 1398 | 0.98 | 0.93 | 0.92 | 1.17 | 1.18 | 1.08 |
|   of which clock-tree insertion (ps) | 384 | — | — | — |  |  |  |  |  |  |
| precharge delay (ps) | 1069 | 1430 | 1419 | — | 1.34 | 1.33 | — | 1.17 | 1.19 | 1.08 |
| outputs low after precharge (ps) | 1314 | 1667 | 1660 | — | 1.27 | 1.26 | — |  |  |  |
| energy per add (pJ) | 1.037 | 0.813 | 0.810 | 0.300 | 0.78 | 0.78 | 0.29 | 0.82 | 0.82 | 0.73 |
|   of which clock tree (pJ) | 0.300 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 pJ | 0.00 pJ |
|   clock tree share (%) | 28.9 | 0.0 | 0.0 | 0.0 |  |  |  | 0 % | 0 % | 0 % |
|   of which input drivers (pJ) | 0.000 | 0.000 | 0.000 | 0.090 |  |  |  |  |  |  |
| E·D (pJ·ps) | 1581 | 1211 | 1154 | 420 | 0.77 | 0.73 | 0.27 | 0.96 | 0.96 | 0.79 |
| leakage, outputs low (µA) | 0.040 | 0.037 | 0.037 | 0.029 | 0.91 | 0.91 | 0.73 |  | 1.02 | 0.93 |
| leakage, outputs high (µA) | 0.039 | 0.088 | 0.068 | 0.104 | 2.25 | 1.73 | 2.64 |  |  |  |
|   clock tree, outputs low (µA) | 0.005 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 µA | 0.00 µA |
| cell area (µm²) | 1433.4 | 1585.8 | 1342.7 | 466.3 | 1.11 | 0.94 | 0.33 |  | 1.27 | 1.09 |
| routed core area (µm²) | 11278 | 11278 | 11278 | 11278 | 1.00 | 1.00 | 1.00 |  |  |  |

- domino: evaluation worst for (0xff, 0x1) at COUT; precharge worst after (0x1, 0xff), last net G1_1.
- D3L: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- odd/even: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x1, 0xff), last net G3_4.
- static (kit): evaluation worst for (0x7f, 0x1) at S[7].

## fast (mos_ff, 1.32 V, −40 °C)

| quantity | domino | D3L | odd/even | static (kit) | D3L/dom | odd/even/dom | static (kit)/dom | paper D3L/dom (T. I) | paper D3L/dom (T. II) | paper new/dom (T. II) |
|---|---|---|---|---|---|---|---|---|---|---|
| evaluation delay (ps) | 658 | 632 | 609 | 603 | 0.96 | 0.93 | 0.92 | 1.18 | 1.18 | 1.06 |
|   of which clock-tree insertion (ps) | 169 | — | — | — |  |  |  |  |  |  |
| precharge delay (ps) | 438 | 576 | 571 | — | 1.31 | 1.30 | — | 1.18 | 1.17 | 1.08 |
| outputs low after precharge (ps) | 532 | 671 | 668 | — | 1.26 | 1.26 | — |  |  |  |
| energy per add (pJ) | 1.635 | 1.284 | 1.280 | 0.471 | 0.79 | 0.78 | 0.29 | 0.81 | 0.81 | 0.73 |
|   of which clock tree (pJ) | 0.474 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 pJ | 0.00 pJ |
|   clock tree share (%) | 29.0 | 0.0 | 0.0 | 0.0 |  |  |  | 0 % | 0 % | 0 % |
|   of which input drivers (pJ) | 0.000 | 0.000 | 0.000 | 0.140 |  |  |  |  |  |  |
| E·D (pJ·ps) | 1075 | 811 | 780 | 284 | 0.75 | 0.73 | 0.26 | 0.96 | 0.96 | 0.77 |
| leakage, outputs low (µA) | 0.010 | 0.011 | 0.011 | 0.013 | 1.19 | 1.14 | 1.31 |  | 1.03 | 0.96 |
| leakage, outputs high (µA) | 0.023 | 0.046 | 0.035 | 0.056 | 1.99 | 1.50 | 2.44 |  |  |  |
|   clock tree, outputs low (µA) | 0.002 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 µA | 0.00 µA |
| cell area (µm²) | 1433.4 | 1585.8 | 1342.7 | 466.3 | 1.11 | 0.94 | 0.33 |  | 1.27 | 1.09 |
| routed core area (µm²) | 11278 | 11278 | 11278 | 11278 | 1.00 | 1.00 | 1.00 |  |  |  |

- domino: evaluation worst for (0xff, 0x1) at COUT; precharge worst after (0x1, 0xff), last net G1_1.
- D3L: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- odd/even: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x1, 0xff), last net G3_4.
- static (kit): evaluation worst for (0x7f, 0x1) at S[7].

## Trends of the paper on SG13G2

| trend (paper) | ratio here (over corners) | paper (Table II, normalised) | on SG13G2 |
|---|---|---|---|
| D3L evaluates slower than domino | 0.96–0.98 | 1.16–1.18 | **does not hold** |
| the same, domino timed from the clock at its cells (tree insertion removed) | 1.29–1.31 | 1.16–1.18 | **holds** |
| D3L precharges slower than domino | 1.31–1.37 | 1.17–1.19 | **holds** |
| D3L uses less energy than domino | 0.78–0.79 | 0.78–0.82 | **holds** |
| D3L E·D about domino's (0.85–1.10 here) | 0.75–0.77 | 0.91–0.96 | **does not hold** |
| odd/even evaluates faster than D3L | 0.96 (oe/D3L) | 0.90–0.92 | **holds** |
| odd/even at most 10 % slower than domino | 0.93 | 1.05–1.08 | **holds** |
| odd/even uses less energy than D3L | 1.00 (oe/D3L) | 0.86–0.90 | **does not hold** |
| odd/even has the lowest E·D | 0.73 | 0.71–0.79 | **holds** |
| odd/even leaks least | 0.91–1.14 | 0.93–0.96 | **does not hold** |
| 64-bit chain: D3L evaluates slower than domino | 0.87–0.89 | 1.16–1.18 | **does not hold** |
| 64-bit chain: odd/even precharges faster than D3L (3- against 6-level chain) | 0.85–0.86 | 0.90–0.92 (oe/D3L) | **holds** |
| 64-bit chain: odd/even evaluates faster than D3L | 0.96–0.97 | 0.90–0.92 (oe/D3L) | **holds** |

Domino's clock tree takes 28.88–28.99 % of its energy per add here (paper, Table I: 27.00–31.00 %).

Precharge delay over evaluation delay of the data-precharged 8-bit adders (at most 1 asked by issue 13): D3L typ 0.930, D3L slow 0.960, D3L fast 0.911, odd/even typ 0.960, odd/even slow 0.996, odd/even fast 0.937.

Why, from the measurements:

- Pull-up widths (`sizing.json`): D3L 1.1 µm, odd/even 0.85 µm, domino clocked PMOS 0.15 µm, keeper 0.15 µm, pull-down reference 0.3 µm (the paper's are in its Sections III and IV).
- Routed wiring capacitance (SPEF, ground + coupling): domino 308 fF, D3L 248 fF, odd/even 275 fF, static (kit) 151 fF.
- Transistor width in each adder (sum of W over its cells' netlists): domino 371 µm, D3L 352 µm, odd/even 353 µm, static (kit) 263 µm; domino's clock tree 31 µm of it.
- 64-bit chain at typ: D3L precharge 1362 ps against odd/even 1162 ps; evaluation 1762 / 1695 ps. From depth 1 on, D3L's precharge front advances 156 ps per level (the six-level chain), odd/even's 92 ps (every second level precharges from two levels below, so the chain is three levels long).

![energy against delay](compare_energy_delay.png)

## 64-bit critical path (extracted cells, estimated wires)

The sizing chain of `reports/sizing.md` (carry path, column 63's propagate chain, input buffers, one load per missing reader) with extracted cells, a wire on every net and, for domino, its clock path from CLK. Per depth: when that level's chain nets have precharged, from the launching edge.

| style | corner | evaluation (ps) | of which clock (ps) | precharge (ps) | eval / dom | pre / dom | last to precharge | depth 0 (ps) | depth 1 (ps) | depth 2 (ps) | depth 3 (ps) | depth 4 (ps) | depth 5 (ps) | depth 6 (ps) | cells / clock cells |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| domino | typ | 1999 | 411 | 899 | 1.00 | 1.00 | G1_1 | 854 | 899 | 889 | 866 | 847 | 836 | 695 | 17 / 21 |
| domino | slow | 3122 | 637 | 1475 | 1.00 | 1.00 | G1_1 | 1404 | 1475 | 1460 | 1423 | 1402 | 1375 | 1146 | 17 / 21 |
| domino | fast | 1325 | 278 | 613 | 1.00 | 1.00 | G1_1 | 573 | 613 | 605 | 590 | 572 | 570 | 473 | 17 / 21 |
| D3L | typ | 1762 | — | 1362 | 0.88 | 1.52 | G6_63 | 377 | 719 | 872 | 1029 | 1186 | 1344 | 1362 | 17 / 0 |
| D3L | slow | 2773 | — | 2227 | 0.89 | 1.51 | G6_63 | 608 | 1166 | 1420 | 1680 | 1940 | 2200 | 2227 | 17 / 0 |
| D3L | fast | 1154 | — | 893 | 0.87 | 1.46 | G6_63 | 254 | 473 | 573 | 676 | 779 | 882 | 893 | 17 / 0 |
| odd/even | typ | 1695 | — | 1162 | 0.85 | 1.29 | G5_31 | 395 | 794 | 838 | 972 | 1046 | 1162 | 1130 | 17 / 0 |
| odd/even | slow | 2652 | — | 1893 | 0.85 | 1.28 | G5_31 | 629 | 1287 | 1354 | 1582 | 1696 | 1893 | 1830 | 17 / 0 |
| odd/even | fast | 1118 | — | 766 | 0.84 | 1.25 | G5_31 | 264 | 523 | 553 | 641 | 691 | 766 | 745 | 17 / 0 |

## Even-node contention in the routed odd/even adder

Each even node on its own pull-up, keeper and pull-down supplies, in the routed adder, over the delay vectors and random vectors with their precharge; through current = at each instant the smaller of the pull-up's and the pull-down's currents, its peak after the warm-up cycle, against the same node's keeper peak. The fault: a copy of the adder whose even nodes lack the extra NMOS.

| corner | adder | even nodes | worst node | through current (µA) | its keeper peak (µA) | nodes over keeper | verdict |
|---|---|---|---|---|---|---|---|
| typ | as routed | 10 | ugg_2_7 (wp_oe_gg_even_1) | 14.21 | 43.32 | 0 | pass |
| typ | no extra NMOS | 10 | ugp_2_7 (wp_oe_gp_even_1) | 76.56 | 43.59 | 10 | caught |
| slow | as routed | 10 | ugg_2_7 (wp_oe_gg_even_1) | 7.04 | 23.56 | 0 | pass |
| slow | no extra NMOS | 10 | ugg_2_2 (wp_oe_gg_even_1) | 42.06 | 22.49 | 10 | caught |
| fast | as routed | 10 | ugg_2_7 (wp_oe_gg_even_1) | 26.34 | 64.23 | 0 | pass |
| fast | no extra NMOS | 10 | ugg_2_7 (wp_oe_gg_even_1) | 127.16 | 65.08 | 10 | caught |

## Verdict

- Against the other dynamic styles: odd/even E·D is 0.73× domino's and 0.95–0.96× D3L's over 3 corner(s), its evaluation 0.93× domino's; the data-precharged scheme pays off among dynamic adders.
- Against the static adder of kit cells: odd/even takes 1.01–1.02× its evaluation delay and 2.70–2.73× its energy per add, in 2.88× its cell area. It is not faster, so for a fast 8-bit adder at drive 1 on SG13G2 dynamic logic of this library is not worth it; the drives of issue 16 are the remaining question.
- Routing (quoted from `reports/pnr.md`): the odd/even adder routed with router violations 32 → 7 → 4 → 0, kit DRC 0, LVS match, 0 pins without access; its precharge pins add 66.2 µm of wiring (spanning-tree estimate) to 2697 µm routed: the extra precharge wiring routes cleanly.

## How it was measured

- **Netlists**: each routed 8-bit adder (`make pnr`, `build/pnr/<design>/`) as one ngspice netlist: the project cells' Magic extraction (`make extract`: capacitance with coupling kept, as for the Liberty), the kit cells' own transistor netlists (the kit's `sg13g2_stdcell.spice`, copied into `build/compare/kit/` at run time; the kit ships no extracted cell netlists, so the static adder's cells carry no internal parasitics), and the routed wiring from OpenROAD's SPEF (OpenRCX with the platform's rules: every wire resistor, ground and coupling capacitor), joined at the instance pins. Why SPEF merged with the extracted cells rather than one flat Magic or klayout-pex extraction of the routed GDS: the cells stay the netlists the Liberty and the extracted truth tables were made from, the kit cells come from the kit's netlists as asked, and each instance keeps its own supply pins, so the domino clock tree, the static adder's drivers and each even node's pull-up, keeper and pull-down get supply sources of their own; every SPEF pin is checked against the generator's Verilog, which `make pnr` proved equal to the routed design (integrity check, kit LVS on the merged GDS). The power grid's resistance is left out.
- **Drive and load**: every operand bit from an ideal source whose 0–100 % edge is the kit Liberty's smallest characterised input transition (20–80 %) at the corner, into the adder's own input buffers; the static adder, which has none, gets one `wp_st_buf_1` per bit on a supply of its own (its energy counted in the static adder's total and shown apart). Domino's CLK from the same kind of source into its own four-stage tree on its own supply. Every output loaded with `sg13g2_dfrbp_1`'s D pin from the kit Liberty of the corner: typ 1.5495 fF, edge 31.0 ps, slow 1.4633 fF, edge 31.0 ps, fast 1.6516 fF, edge 31.0 ps.
- **Protocol**: each vector of a dynamic adder is preceded by a precharge phase (A = B = 0; CLK low for domino, whose operands change half a phase after CLK falls); the static adder gets the same vectors back to back. Phase length: typ 2.5 ns, slow 4.0 ns, fast 2.0 ns (a net still switching at 95 % of a phase fails the run). Each run starts with one uncounted cycle after the DC operating point.
- **Thresholds**: delays from the 50 % point of the launching edge (the operands; CLK at the domino adder's port, so its clock tree is inside the delay) to the last 50 % crossing in the phase. *Evaluation delay*: the last crossing of any output (S, COUT). *Precharge delay*: the last crossing of any net driven by a dynamic cell (g, p, G, P of every column): when the whole adder is precharged and may evaluate again; *outputs low after precharge* is the same for the outputs, whose static XORs glitch while p and the carries fall at different times. Logic levels read at 95 % of each phase: 1 above 80 %, 0 below 20 % of VDD; every phase's outputs are checked against the sum.
- **Delay vectors** (worst over them): (0xff, 0x1), (0x1, 0xff), (0xff, 0x0), (0x0, 0xff), (0xff, 0xff), (0x80, 0x80), (0x7f, 0x1), (0x0, 0x0) as (A, B): the carry generated at bit 0 through all bits (which also leaves the upper grouped propagates high, the longest precharge chain), all propagate, all generate, the top bit alone, a carry into the top sum bit; the static adder gets each preceded by its neighbour with B[0] flipped.
- **Energy per add**: supply charge × VDD over 208 vectors (200 uniform random, seed 13, plus the delay vectors), each with its precharge, divided by the vector count; the domino clock tree's supply apart. E·D: energy per add × evaluation delay.
- **Leakage**: mean supply current over the last 5 ns of a 20 ns hold in each output state: outputs low (precharged, A = B = 0, CLK low) and outputs high (A = B = 0xff, evaluated; CLK high).
- **Steps**: ngspice print (and largest internal) step 20 ps for delays, 100 ps for energy and leakage; KLU solver, Gear integration (the trapezoidal rule stopped on the domino adder at the fast corner with a too small time step). Checked on the odd/even adder at typ: evaluation delay within 0.5 % of a trapezoidal run at a 5 ps step, energy per add within 0.3 % of a 20 ps run. A deck that stops early ("timestep too small") runs again at half its step; in this run: energy domino typ (1 of 4 parts), energy domino slow (1 of 4 parts), energy D3L typ (1 of 4 parts).
- **Area**: cell and routed core area quoted from `reports/pnr.md`.
- **Wire model of the 64-bit chain** (fitted on 270 routed nets of the three dynamic 8-bit adders): length = 14.2 µm + 4.80 µm × column span + 4.67 µm × (fan-out − 1), R² 0.27; C = 0.349 fF/pin + 0.0796 fF/µm (R² 0.91); R = 37.6 Ω/pin + 0.237 Ω/µm (R² 0.83). The 8-bit nets span at most 4 columns, the 64-bit ones up to 32: the span term is extrapolated. Each chain net is a π (C/2, R, C/2) with all its sinks at the far end (R of its length plus two pin accesses).

Run: 1769 s with 5 ngspice processes at a time.
