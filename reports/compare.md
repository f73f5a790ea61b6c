# The answer: routed 8-bit adders and the 64-bit critical path compared

Written by `make compare` (`wuprefix.compare`) from the run's own results (`compare.json` beside this file; plan `full`). Every adder is the routed layout of `make pnr`, simulated in ngspice with its cells' extracted parasitics and the routed wiring's. The paper's figures are quoted from F. Frustaci, M. Lanuzza, P. Zicari, S. Perri, P. Corsonello, "Designing High-Speed Adders in Power-Constrained Environments", IEEE Trans. Circuits Syst. II, vol. 56, no. 2, pp. 172-176, Feb. 2009 (Tables I and II; Table II normalised to domino here), read from its text at report time; its corners are TT 25 °C, SS 125 °C, FF −55 °C in a 90 nm 1 V process, 64-bit adders.

## typ (mos_tt, 1.20 V, 25 °C)

| quantity | domino | D3L | odd/even | static (kit) | D3L/dom | odd/even/dom | static (kit)/dom | paper D3L/dom (T. I) | paper D3L/dom (T. II) | paper new/dom (T. II) |
|---|---|---|---|---|---|---|---|---|---|---|
| evaluation delay (ps) | 1221 | 1168 | 1078 | 895 | 0.96 | 0.88 | 0.73 | 1.16 | 1.16 | 1.05 |
|   of which clock-tree insertion (ps) | 278 | — | — | — |  |  |  |  |  |  |
| precharge delay (ps) | 784 | 1145 | 1089 | — | 1.46 | 1.39 | — | 1.20 | 1.18 | 1.06 |
| outputs low after precharge (ps) | 996 | 1329 | 1268 | — | 1.34 | 1.27 | — |  |  |  |
| energy per add (pJ) | 1.688 | 1.363 | 1.340 | 0.381 | 0.81 | 0.79 | 0.23 | 0.78 | 0.78 | 0.67 |
|   of which clock tree (pJ) | 0.458 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 pJ | 0.00 pJ |
|   clock tree share (%) | 27.1 | 0.0 | 0.0 | 0.0 |  |  |  | 0 % | 0 % | 0 % |
|   of which input drivers (pJ) | 0.000 | 0.000 | 0.000 | 0.116 |  |  |  |  |  |  |
| E·D (pJ·ps) | 2062 | 1591 | 1444 | 341 | 0.77 | 0.70 | 0.17 | 0.91 | 0.91 | 0.71 |
| leakage, outputs low (µA) | 0.008 | 0.008 | 0.008 | 0.006 | 1.03 | 1.01 | 0.79 |  | 1.04 | 0.96 |
| leakage, outputs high (µA) | 0.031 | 0.066 | 0.049 | 0.062 | 2.13 | 1.57 | 2.01 |  |  |  |
|   clock tree, outputs low (µA) | 0.001 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 µA | 0.00 µA |
| cell area (µm²) | 4042.5 | 3592.5 | 3407.4 | 466.3 | 0.89 | 0.84 | 0.12 |  | 1.27 | 1.09 |
| routed core area (µm²) | 11278 | 11278 | 11278 | 11278 | 1.00 | 1.00 | 1.00 |  |  |  |

- domino: evaluation worst for (0xff, 0x1) at COUT; precharge worst after (0xff, 0xff), last net G1_1.
- D3L: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- odd/even: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x1, 0xff), last net G3_5.
- static (kit): evaluation worst for (0x7f, 0x1) at S[7].

## slow (mos_ss, 1.08 V, 125 °C)

| quantity | domino | D3L | odd/even | static (kit) | D3L/dom | odd/even/dom | static (kit)/dom | paper D3L/dom (T. I) | paper D3L/dom (T. II) | paper new/dom (T. II) |
|---|---|---|---|---|---|---|---|---|---|---|
| evaluation delay (ps) | 1906 | 1837 | 1691 | 1403 | 0.96 | 0.89 | 0.74 | 1.17 | 1.18 | 1.08 |
|   of which clock-tree insertion (ps) | 430 | — | — | — |  |  |  |  |  |  |
| precharge delay (ps) | 1323 | 1886 | 1789 | — | 1.43 | 1.35 | — | 1.17 | 1.19 | 1.08 |
| outputs low after precharge (ps) | 1677 | 2188 | 2083 | — | 1.31 | 1.24 | — |  |  |  |
| energy per add (pJ) | 1.339 | 1.077 | 1.058 | 0.303 | 0.80 | 0.79 | 0.23 | 0.82 | 0.82 | 0.73 |
|   of which clock tree (pJ) | 0.368 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 pJ | 0.00 pJ |
|   clock tree share (%) | 27.5 | 0.0 | 0.0 | 0.0 |  |  |  | 0 % | 0 % | 0 % |
|   of which input drivers (pJ) | 0.000 | 0.000 | 0.000 | 0.092 |  |  |  |  |  |  |
| E·D (pJ·ps) | 2553 | 1978 | 1788 | 425 | 0.77 | 0.70 | 0.17 | 0.96 | 0.96 | 0.79 |
| leakage, outputs low (µA) | 0.049 | 0.045 | 0.045 | 0.029 | 0.92 | 0.92 | 0.61 |  | 1.02 | 0.93 |
| leakage, outputs high (µA) | 0.070 | 0.121 | 0.098 | 0.104 | 1.74 | 1.40 | 1.49 |  |  |  |
|   clock tree, outputs low (µA) | 0.005 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 µA | 0.00 µA |
| cell area (µm²) | 4042.5 | 3592.5 | 3407.4 | 466.3 | 0.89 | 0.84 | 0.12 |  | 1.27 | 1.09 |
| routed core area (µm²) | 11278 | 11278 | 11278 | 11278 | 1.00 | 1.00 | 1.00 |  |  |  |

- domino: evaluation worst for (0xff, 0x1) at COUT; precharge worst after (0xff, 0xff), last net G1_1.
- D3L: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- odd/even: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x1, 0xff), last net G3_5.
- static (kit): evaluation worst for (0x7f, 0x1) at S[7].

## fast (mos_ff, 1.32 V, −40 °C)

| quantity | domino | D3L | odd/even | static (kit) | D3L/dom | odd/even/dom | static (kit)/dom | paper D3L/dom (T. I) | paper D3L/dom (T. II) | paper new/dom (T. II) |
|---|---|---|---|---|---|---|---|---|---|---|
| evaluation delay (ps) | 813 | 774 | 715 | 604 | 0.95 | 0.88 | 0.74 | 1.18 | 1.18 | 1.06 |
|   of which clock-tree insertion (ps) | 188 | — | — | — |  |  |  |  |  |  |
| precharge delay (ps) | 529 | 741 | 707 | — | 1.40 | 1.33 | — | 1.18 | 1.17 | 1.08 |
| outputs low after precharge (ps) | 663 | 861 | 822 | — | 1.30 | 1.24 | — |  |  |  |
| energy per add (pJ) | 2.103 | 1.689 | 1.668 | 0.475 | 0.80 | 0.79 | 0.23 | 0.81 | 0.81 | 0.73 |
|   of which clock tree (pJ) | 0.572 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 pJ | 0.00 pJ |
|   clock tree share (%) | 27.2 | 0.0 | 0.0 | 0.0 |  |  |  | 0 % | 0 % | 0 % |
|   of which input drivers (pJ) | 0.000 | 0.000 | 0.000 | 0.144 |  |  |  |  |  |  |
| E·D (pJ·ps) | 1710 | 1307 | 1193 | 286 | 0.76 | 0.70 | 0.17 | 0.96 | 0.96 | 0.77 |
| leakage, outputs low (µA) | 0.013 | 0.014 | 0.014 | 0.013 | 1.12 | 1.08 | 1.00 |  | 1.03 | 0.96 |
| leakage, outputs high (µA) | 0.033 | 0.058 | 0.044 | 0.056 | 1.75 | 1.32 | 1.70 |  |  |  |
|   clock tree, outputs low (µA) | 0.002 | 0.000 | 0.000 | 0.000 |  |  |  |  | 0.00 µA | 0.00 µA |
| cell area (µm²) | 4042.5 | 3592.5 | 3407.4 | 466.3 | 0.89 | 0.84 | 0.12 |  | 1.27 | 1.09 |
| routed core area (µm²) | 11278 | 11278 | 11278 | 11278 | 1.00 | 1.00 | 1.00 |  |  |  |

- domino: evaluation worst for (0x1, 0xff) at COUT; precharge worst after (0xff, 0xff), last net G1_1.
- D3L: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x7f, 0x1), last net G3_4.
- odd/even: evaluation worst for (0x7f, 0x1) at S[7]; precharge worst after (0x1, 0xff), last net G3_5.
- static (kit): evaluation worst for (0x7f, 0x1) at S[7].

## Trends of the paper on SG13G2

| trend (paper) | ratio here (over corners) | paper (Table II, normalised) | on SG13G2 |
|---|---|---|---|
| D3L evaluates slower than domino | 0.95–0.96 | 1.16–1.18 | **does not hold** |
| the same, domino timed from the clock at its cells (tree insertion removed) | 1.24 | 1.16–1.18 | **holds** |
| D3L precharges slower than domino | 1.40–1.46 | 1.17–1.19 | **holds** |
| D3L uses less energy than domino | 0.80–0.81 | 0.78–0.82 | **holds** |
| D3L E·D about domino's (0.85–1.10 here) | 0.76–0.77 | 0.91–0.96 | **does not hold** |
| odd/even evaluates faster than D3L | 0.92 (oe/D3L) | 0.90–0.92 | **holds** |
| odd/even at most 10 % slower than domino | 0.88–0.89 | 1.05–1.08 | **holds** |
| odd/even uses less energy than D3L | 0.98–0.99 (oe/D3L) | 0.86–0.90 | **holds** |
| odd/even has the lowest E·D | 0.70 | 0.71–0.79 | **holds** |
| odd/even leaks least | 0.92–1.08 | 0.93–0.96 | **does not hold** |
| 64-bit chain: D3L evaluates slower than domino | 0.81–0.82 | 1.16–1.18 | **does not hold** |
| 64-bit chain: odd/even precharges faster than D3L (3- against 6-level chain) | 0.83–0.85 | 0.90–0.92 (oe/D3L) | **holds** |
| 64-bit chain: odd/even evaluates faster than D3L | 1.02–1.03 | 0.90–0.92 (oe/D3L) | **does not hold** |

Domino's clock tree takes 27.12–27.49 % of its energy per add here (paper, Table I: 27.00–31.00 %).

Precharge delay over evaluation delay of the data-precharged 8-bit adders (at most 1 asked by issue 13): D3L fast 0.958, D3L slow 1.027 (over), D3L typ 0.981, odd/even fast 0.988, odd/even slow 1.058 (over), odd/even typ 1.010 (over).

Why, from the measurements:

- Pull-up widths (`sizing.json`): D3L 1.0 µm, odd/even 0.75 µm, domino clocked PMOS 0.15 µm, keeper 0.15 µm, pull-down reference 0.3 µm (the paper's are in its Sections III and IV).
- Routed wiring capacitance (SPEF, ground + coupling): domino 333 fF, D3L 277 fF, odd/even 308 fF, static (kit) 151 fF.
- Transistor width in each adder (sum of W over its cells' netlists): domino 431 µm, D3L 404 µm, odd/even 405 µm, static (kit) 263 µm; domino's clock tree 31 µm of it.
- 64-bit chain at typ: D3L precharge 1722 ps against odd/even 1444 ps; evaluation 2096 / 2140 ps. From depth 1 on, D3L's precharge front advances 197 ps per level (the six-level chain), odd/even's 102 ps (every second level precharges from two levels below, so the chain is three levels long).

![energy against delay](compare_energy_delay.png)

## 64-bit critical path (extracted cells, estimated wires)

The sizing chain of `reports/sizing.md` (carry path, column 63's propagate chain, input buffers, one load per missing reader) with extracted cells, a wire on every net and, for domino, its clock path from CLK. Per depth: when that level's chain nets have precharged, from the launching edge.

| style | corner | evaluation (ps) | of which clock (ps) | precharge (ps) | eval / dom | pre / dom | last to precharge | depth 0 (ps) | depth 1 (ps) | depth 2 (ps) | depth 3 (ps) | depth 4 (ps) | depth 5 (ps) | depth 6 (ps) | cells / clock cells |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| domino | typ | 2571 | 467 | 1142 | 1.00 | 1.00 | G1_1 | 1015 | 1142 | 1113 | 1081 | 1020 | 1026 | 801 | 17 / 21 |
| domino | slow | 4027 | 725 | 1857 | 1.00 | 1.00 | G1_1 | 1668 | 1857 | 1814 | 1758 | 1691 | 1672 | 1326 | 17 / 21 |
| domino | fast | 1692 | 322 | 788 | 1.00 | 1.00 | G1_1 | 681 | 788 | 766 | 746 | 691 | 707 | 544 | 17 / 21 |
| D3L | typ | 2096 | — | 1722 | 0.82 | 1.51 | G6_63 | 492 | 928 | 1121 | 1320 | 1519 | 1718 | 1722 | 17 / 0 |
| D3L | slow | 3293 | — | 2856 | 0.82 | 1.54 | G6_63 | 802 | 1521 | 1846 | 2180 | 2514 | 2848 | 2856 | 17 / 0 |
| D3L | fast | 1363 | — | 1113 | 0.81 | 1.41 | G5_31 | 329 | 605 | 729 | 857 | 986 | 1113 | 1113 | 17 / 0 |
| odd/even | typ | 2140 | — | 1444 | 0.83 | 1.27 | G6_63 | 496 | 1031 | 1102 | 1212 | 1363 | 1440 | 1444 | 17 / 0 |
| odd/even | slow | 3356 | — | 2366 | 0.83 | 1.27 | G6_63 | 797 | 1688 | 1798 | 1987 | 2231 | 2361 | 2366 | 17 / 0 |
| odd/even | fast | 1399 | — | 944 | 0.83 | 1.20 | G5_31 | 328 | 674 | 722 | 794 | 892 | 944 | 943 | 17 / 0 |

## Even-node contention in the routed odd/even adder

Each even node on its own pull-up, keeper and pull-down supplies, in the routed adder, over the delay vectors and random vectors with their precharge; through current = at each instant the smaller of the pull-up's and the pull-down's currents, its peak after the warm-up cycle, against the same node's keeper peak. The fault: a copy of the adder whose even nodes lack the extra NMOS.

| corner | adder | even nodes | worst node | through current (µA) | its keeper peak (µA) | nodes over keeper | verdict |
|---|---|---|---|---|---|---|---|
| typ | as routed | 10 | ugg_2_7 (wp_oe_gg_even_1) | 11.99 | 43.14 | 0 | pass |
| typ | no extra NMOS | 10 | ugg_2_7 (wp_oe_gg_even_1) | 69.80 | 44.28 | 10 | caught |
| slow | as routed | 10 | ugg_2_7 (wp_oe_gg_even_1) | 6.64 | 22.78 | 0 | pass |
| slow | no extra NMOS | 10 | ugg_2_2 (wp_oe_gg_even_1) | 37.73 | 22.13 | 10 | caught |
| fast | as routed | 10 | ugg_2_7 (wp_oe_gg_even_1) | 21.61 | 63.13 | 0 | pass |
| fast | no extra NMOS | 10 | ugg_2_7 (wp_oe_gg_even_1) | 116.71 | 64.66 | 10 | caught |

## Verdict

- Against the other dynamic styles: odd/even E·D is 0.70× domino's and 0.90–0.91× D3L's over 3 corner(s), its evaluation 0.88–0.89× domino's; the data-precharged scheme pays off among dynamic adders.
- Against the static adder of kit cells: odd/even takes 1.19–1.21× its evaluation delay and 3.49–3.52× its energy per add, in 7.31× its cell area. It is not faster, so for a fast 8-bit adder at drive 1 on SG13G2 dynamic logic of this library is not worth it; the drives of issue 16 are the remaining question.
- Routing (quoted from `reports/pnr.md`): the odd/even adder routed with router violations 6 → 0, kit DRC 0, LVS match, 0 pins without access; its precharge pins add 123.5 µm of wiring (spanning-tree estimate) to 2940 µm routed: the extra precharge wiring routes cleanly.

## How it was measured

- **Netlists**: each routed 8-bit adder (`make pnr`, `build/pnr/<design>/`) as one ngspice netlist: the project cells' Magic extraction (`make extract`: capacitance with coupling kept, as for the Liberty), the kit cells' own transistor netlists (the kit's `sg13g2_stdcell.spice`, copied into `build/compare/kit/` at run time; the kit ships no extracted cell netlists, so the static adder's cells carry no internal parasitics), and the routed wiring from OpenROAD's SPEF (OpenRCX with the platform's rules: every wire resistor, ground and coupling capacitor), joined at the instance pins. Why SPEF merged with the extracted cells rather than one flat Magic or klayout-pex extraction of the routed GDS: the cells stay the netlists the Liberty and the extracted truth tables were made from, the kit cells come from the kit's netlists as asked, and each instance keeps its own supply pins, so the domino clock tree, the static adder's drivers and each even node's pull-up, keeper and pull-down get supply sources of their own; every SPEF pin is checked against the generator's Verilog, which `make pnr` proved equal to the routed design (integrity check, kit LVS on the merged GDS). The power grid's resistance is left out.
- **Drive and load**: every operand bit from an ideal source whose 0–100 % edge is the kit Liberty's smallest characterised input transition (20–80 %) at the corner, into the adder's own input buffers; the static adder, which has none, gets one `wp_st_buf_1` per bit on a supply of its own (its energy counted in the static adder's total and shown apart). Domino's CLK from the same kind of source into its own four-stage tree on its own supply. Every output loaded with `sg13g2_dfrbp_1`'s D pin from the kit Liberty of the corner: fast 1.6516 fF, edge 31.0 ps, slow 1.4633 fF, edge 31.0 ps, typ 1.5495 fF, edge 31.0 ps.
- **Protocol**: each vector of a dynamic adder is preceded by a precharge phase (A = B = 0; CLK low for domino, whose operands change half a phase after CLK falls); the static adder gets the same vectors back to back. Phase length: fast 2.0 ns, slow 4.0 ns, typ 2.5 ns (a net still switching at 95 % of a phase fails the run). Each run starts with one uncounted cycle after the DC operating point.
- **Thresholds**: delays from the 50 % point of the launching edge (the operands; CLK at the domino adder's port, so its clock tree is inside the delay) to the last 50 % crossing in the phase. *Evaluation delay*: the last crossing of any output (S, COUT). *Precharge delay*: the last crossing of any net driven by a dynamic cell (g, p, G, P of every column): when the whole adder is precharged and may evaluate again; *outputs low after precharge* is the same for the outputs, whose static XORs glitch while p and the carries fall at different times. Logic levels read at 95 % of each phase: 1 above 80 %, 0 below 20 % of VDD; every phase's outputs are checked against the sum.
- **Delay vectors** (worst over them): (0xff, 0x1), (0x1, 0xff), (0xff, 0x0), (0x0, 0xff), (0xff, 0xff), (0x80, 0x80), (0x7f, 0x1), (0x0, 0x0) as (A, B): the carry generated at bit 0 through all bits (which also leaves the upper grouped propagates high, the longest precharge chain), all propagate, all generate, the top bit alone, a carry into the top sum bit; the static adder gets each preceded by its neighbour with B[0] flipped.
- **Energy per add**: supply charge × VDD over 208 vectors (200 uniform random, seed 13, plus the delay vectors), each with its precharge, divided by the vector count; the domino clock tree's supply apart. E·D: energy per add × evaluation delay.
- **Leakage**: mean supply current over the last 5 ns of a 20 ns hold in each output state: outputs low (precharged, A = B = 0, CLK low) and outputs high (A = B = 0xff, evaluated; CLK high).
- **Steps**: ngspice print (and largest internal) step 20 ps for delays, 100 ps for energy and leakage; KLU solver, Gear integration (the trapezoidal rule stopped on the domino adder at the fast corner with a too small time step). Checked on the odd/even adder at typ: evaluation delay within 0.5 % of a trapezoidal run at a 5 ps step, energy per add within 0.3 % of a 20 ps run. A deck that stops early ("timestep too small") runs again at half its step; in this run: energy domino fast (2 of 4 parts), energy odd/even typ (1 of 4 parts).
- **Area**: cell and routed core area quoted from `reports/pnr.md`.
- **Wire model of the 64-bit chain** (fitted on 270 routed nets of the three dynamic 8-bit adders): length = 15.5 µm + 4.11 µm × column span + 11.18 µm × (fan-out − 1), R² 0.43; C = 0.220 fF/pin + 0.0987 fF/µm (R² 0.91); R = 37.2 Ω/pin + 0.411 Ω/µm (R² 0.88). The 8-bit nets span at most 4 columns, the 64-bit ones up to 32: the span term is extrapolated. Each chain net is a π (C/2, R, C/2) with all its sinks at the far end (R of its length plus two pin accesses).

Run: 2517 s with 3 ngspice processes at a time.
