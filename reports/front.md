# Energy–delay fronts: the 8-bit adder by style and sizing

Written by `make front` (`python -m wuprefix.front`) from `front.json` beside this file.

Each point is one 8-bit Kogge–Stone adder routed and signed off by `make adder`'s steps (gate-level checks, ORFS, integrity, kit DRC and LVS) and simulated in ngspice by the comparison's row benches (`python -m wuprefix.compare --design`'s `compare.matrix`): its cells' extracted netlists and the routed SPEF, the comparison's stimulus, flip-flop loads, protocol and thresholds.  Evaluation delay: the slowest output over the delay vectors (checked on the netlist to reach every dot level and ripple the longest precharge chain); precharge delay: the last 50 % crossing of any net a dynamic cell drives after the precharge edge (dynamic styles only; thresholds as in `compare.md`'s *How it was measured*); energy per add: every supply (logic, domino clock tree, input drivers) over the random and delay vectors, each with its precharge; E·D: energy per add times evaluation delay.

Sizings: a dynamic style at drive 1 on every dot operator and sum XOR (`_d1`), by logical effort (`DRIVE=auto`, the design of `make pnr`, routed in `pnr/ks8_<style>/`'s fixed die), at drive 2 (`_d2`) and at drive 4 (`_d4`: the dots and propagate cells stay at drive 2, the largest drawn; the sum XOR at 4); the input buffers and the generate cells stay at drive 1 (`tree.drives`).  The forced drives' design folders are generated (`pnr/adder/`), the others are `pnr/ks8_*`; every 8-bit design has the same die and core (the generated die's minimum, `pnr/adder/floorplan.mk`, is `pnr/flow.mk`'s: core areas in the runs table).  The static adder: Yosys's Kogge–Stone mapped by ABC onto the kit's a21o, and2 and xor2 of one drive (`tree.static_ref`); the kit has a21o at 1, 2; and2 at 1, 2; xor2 at 1, so its sizings are kit drive 1 (`ks8_static`, the reference) and kit drive 2 (a21o_2, and2_2, xor2_1); no drive 4 exists.  'Cells by drive': the dynamic adders' dot operators and sum XORs at each drive, the static adder's cells.

A style's front is its Pareto set (no other sizing of the style both faster and lower in energy).  The static adder's energy at a delay is the least energy of a static sizing no slower than it (measured sizings only, no interpolation); a dynamic sizing beats it in energy when its own energy is lower (`front.crossing`).

## Figures at typ (1.20 V, 25 °C)

| style | sizing | design | cells by drive | evaluation (ps) | precharge (ps) | energy per add (pJ) | of which clock tree (pJ) | E·D (pJ·ps) | cell area (µm²) | on the front |
|---|---|---|---|---|---|---|---|---|---|---|
| domino | drive 1 | `ks8_dom` | 42 at 1 | 976 | 625 | 1.325 | 0.360 | 1294 | 1230.2 | yes |
| domino | auto (logical effort) | `ks8_dom_auto` | 13 at 1, 29 at 2 | 905 | 672 | 1.775 | 0.529 | 1607 | 1669.2 | yes |
| domino | drive 2 | `ks8_dom_d2` | 42 at 2 | 999 | 690 | 2.049 | 0.573 | 2048 | 1832.5 | no |
| domino | drive 4 | `ks8_dom_d4` | 35 at 2, 7 at 4 | 1110 | 754 | 2.361 | 0.570 | 2620 | 1985.0 | no |
| D3L | drive 1 | `ks8_d3l` | 42 at 1 | 970 | 888 | 1.075 | 0.000 | 1042 | 1455.1 | yes |
| D3L | auto (logical effort) | `ks8_d3l_auto` | 29 at 1, 13 at 2 | 940 | 824 | 1.292 | 0.000 | 1215 | 1698.3 | yes |
| D3L | drive 2 | `ks8_d3l_d2` | 42 at 2 | 867 | 809 | 1.710 | 0.000 | 1482 | 2064.8 | yes |
| D3L | drive 4 | `ks8_d3l_d4` | 35 at 2, 7 at 4 | 982 | 895 | 2.031 | 0.000 | 1995 | 2217.2 | no |
| odd/even | drive 1 | `ks8_oe` | 42 at 1 | 911 | 857 | 1.067 | 0.000 | 971 | 1212.0 | yes |
| odd/even | auto (logical effort) | `ks8_oe_auto` | 24 at 1, 18 at 2 | 832 | 660 | 1.313 | 0.000 | 1092 | 1339.0 | yes |
| odd/even | drive 2 | `ks8_oe_d2` | 42 at 2 | 820 | 766 | 1.654 | 0.000 | 1356 | 1614.8 | yes |
| odd/even | drive 4 | `ks8_oe_d4` | 35 at 2, 7 at 4 | 937 | 847 | 1.980 | 0.000 | 1856 | 1767.2 | no |
| static (kit) | kit drive 1 | `ks8_static` | 38 at 1 | 892 | — | 0.368 | 0.000 | 329 | 466.3 | yes |
| static (kit) | kit drive 2 | `ks8_static_d2` | 15 at 1, 23 at 2 | 874 | — | 0.403 | 0.000 | 352 | 508.0 | yes |

## Figures at slow (1.08 V, 125 °C)

| style | sizing | design | cells by drive | evaluation (ps) | precharge (ps) | energy per add (pJ) | of which clock tree (pJ) | E·D (pJ·ps) | cell area (µm²) | on the front |
|---|---|---|---|---|---|---|---|---|---|---|
| domino | drive 1 | `ks8_dom` | 42 at 1 | 1519 | 1041 | 1.050 | 0.286 | 1595 | 1230.2 | yes |
| domino | auto (logical effort) | `ks8_dom_auto` | 13 at 1, 29 at 2 | 1418 | 1059 | 1.412 | 0.419 | 2002 | 1669.2 | yes |
| domino | drive 2 | `ks8_dom_d2` | 42 at 2 | 1565 | 1127 | 1.617 | 0.453 | 2529 | 1832.5 | no |
| domino | drive 4 | `ks8_dom_d4` | 35 at 2, 7 at 4 | 1732 | 1250 | 1.867 | 0.451 | 3234 | 1985.0 | no |
| D3L | drive 1 | `ks8_d3l` | 42 at 1 | 1525 | 1445 | 0.852 | 0.000 | 1300 | 1455.1 | yes |
| D3L | auto (logical effort) | `ks8_d3l_auto` | 29 at 1, 13 at 2 | 1505 | 1340 | 1.021 | 0.000 | 1537 | 1698.3 | yes |
| D3L | drive 2 | `ks8_d3l_d2` | 42 at 2 | 1375 | 1289 | 1.349 | 0.000 | 1855 | 2064.8 | yes |
| D3L | drive 4 | `ks8_d3l_d4` | 35 at 2, 7 at 4 | 1550 | 1430 | 1.604 | 0.000 | 2486 | 2217.2 | no |
| odd/even | drive 1 | `ks8_oe` | 42 at 1 | 1426 | 1392 | 0.839 | 0.000 | 1196 | 1212.0 | yes |
| odd/even | auto (logical effort) | `ks8_oe_auto` | 24 at 1, 18 at 2 | 1319 | 1060 | 1.036 | 0.000 | 1367 | 1339.0 | yes |
| odd/even | drive 2 | `ks8_oe_d2` | 42 at 2 | 1294 | 1219 | 1.307 | 0.000 | 1692 | 1614.8 | yes |
| odd/even | drive 4 | `ks8_oe_d4` | 35 at 2, 7 at 4 | 1474 | 1352 | 1.560 | 0.000 | 2298 | 1767.2 | no |
| static (kit) | kit drive 1 | `ks8_static` | 38 at 1 | 1398 | — | 0.294 | 0.000 | 410 | 466.3 | yes |
| static (kit) | kit drive 2 | `ks8_static_d2` | 15 at 1, 23 at 2 | 1359 | — | 0.319 | 0.000 | 433 | 508.0 | yes |

## Energy against delay

![energy per add against evaluation delay](front_energy_delay.png)

## The answer, read off the fronts

### typ (1.20 V, 25 °C)

- **domino** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_dom`, 3.60x the static energy):
  - at 905 ps, 1.775 pJ (`ks8_dom_auto`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.21;
  - at 976 ps, 1.325 pJ (`ks8_dom`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.28;
  - at 999 ps, 2.049 pJ (`ks8_dom_d2`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.18;
  - at 1110 ps, 2.361 pJ (`ks8_dom_d4`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.16;
- **D3L** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_d3l`, 2.92x the static energy):
  - at 867 ps, 1.710 pJ (`ks8_d3l_d2`) it is faster than every static sizing measured: no static adder reaches that delay;
  - at 940 ps, 1.292 pJ (`ks8_d3l_auto`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.29;
  - at 970 ps, 1.075 pJ (`ks8_d3l`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.34;
  - at 982 ps, 2.031 pJ (`ks8_d3l_d4`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.18;
- **odd/even** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_oe`, 2.90x the static energy):
  - at 820 ps, 1.654 pJ (`ks8_oe_d2`) it is faster than every static sizing measured: no static adder reaches that delay;
  - at 832 ps, 1.313 pJ (`ks8_oe_auto`) it is faster than every static sizing measured: no static adder reaches that delay;
  - at 911 ps, 1.067 pJ (`ks8_oe`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.35;
  - at 937 ps, 1.980 pJ (`ks8_oe_d4`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.19;

### slow (1.08 V, 125 °C)

- **domino** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_dom`, 3.58x the static energy):
  - at 1418 ps, 1.412 pJ (`ks8_dom_auto`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.21;
  - at 1519 ps, 1.050 pJ (`ks8_dom`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.28;
  - at 1565 ps, 1.617 pJ (`ks8_dom_d2`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.18;
  - at 1732 ps, 1.867 pJ (`ks8_dom_d4`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.16;
- **D3L** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_d3l`, 2.90x the static energy):
  - at 1375 ps, 1.349 pJ (`ks8_d3l_d2`) it loses to the static adder, whose least energy at that delay is 1359 ps, 0.319 pJ (`ks8_static_d2`): static / dynamic energy 0.24;
  - at 1505 ps, 1.021 pJ (`ks8_d3l_auto`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.29;
  - at 1525 ps, 0.852 pJ (`ks8_d3l`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.34;
  - at 1550 ps, 1.604 pJ (`ks8_d3l_d4`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.18;
- **odd/even** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_oe`, 2.86x the static energy):
  - at 1294 ps, 1.307 pJ (`ks8_oe_d2`) it is faster than every static sizing measured: no static adder reaches that delay;
  - at 1319 ps, 1.036 pJ (`ks8_oe_auto`) it is faster than every static sizing measured: no static adder reaches that delay;
  - at 1426 ps, 0.839 pJ (`ks8_oe`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.35;
  - at 1474 ps, 1.560 pJ (`ks8_oe_d4`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.19;

### Fastest evaluation per style against the static adder's fastest, typ

| style | its fastest sizing | evaluation (ps) | static's fastest | evaluation (ps) | style / static |
|---|---|---|---|---|---|
| domino | `ks8_dom_auto` | 905 | `ks8_static_d2` | 874 | 1.04 |
| D3L | `ks8_d3l_d2` | 867 | `ks8_static_d2` | 874 | 0.99 |
| odd/even | `ks8_oe_d2` | 820 | `ks8_static_d2` | 874 | 0.94 |

## Even-node contention of the odd/even sizings

Each odd/even sizing as routed, every even node's pull-up, keeper and pull-down on supplies of their own (`compare.contention`, the comparison's check: delay vectors and 16 random ones, each with its precharge): the peak current through pull-up and pull-down at once against the node's keeper peak, and a copy without the extra NMOS (the planted fault), which must exceed it.

`ks8_oe` (drive 1; 42 at 1): every even node at or below its keeper at typ, slow, fast, the planted fault caught.

| corner | adder | even nodes | worst node | through current (µA) | its keeper peak (µA) | nodes over keeper | verdict |
|---|---|---|---|---|---|---|---|
| typ | as routed | 10 | ugg_2_5 (wp_oe_gg_even_1) | 14.12 | 43.18 | 0 | pass |
| typ | no extra NMOS | 10 | ugp_2_6 (wp_oe_gp_even_1) | 80.06 | 44.79 | 10 | caught |
| slow | as routed | 10 | ugg_2_2 (wp_oe_gg_even_1) | 7.66 | 22.20 | 0 | pass |
| slow | no extra NMOS | 10 | ugg_2_3 (wp_oe_gg_even_1) | 42.47 | 22.24 | 10 | caught |
| fast | as routed | 10 | ugg_2_2 (wp_oe_gg_even_1) | 27.98 | 65.12 | 0 | pass |
| fast | no extra NMOS | 10 | ugp_2_5 (wp_oe_gp_even_1) | 116.14 | 59.18 | 10 | caught |

`ks8_oe_auto` (auto (logical effort); 24 at 1, 18 at 2): every even node at or below its keeper at typ, slow, fast, the planted fault caught.

| corner | adder | even nodes | worst node | through current (µA) | its keeper peak (µA) | nodes over keeper | verdict |
|---|---|---|---|---|---|---|---|
| typ | as routed | 10 | ugg_2_2 (wp_oe_gg_even_2) | 24.78 | 56.30 | 0 | pass |
| typ | no extra NMOS | 10 | ugg_2_2 (wp_oe_gg_even_2) | 167.39 | 56.96 | 10 | caught |
| slow | as routed | 10 | ugg_2_3 (wp_oe_gg_even_2) | 14.15 | 33.15 | 0 | pass |
| slow | no extra NMOS | 10 | ugg_2_2 (wp_oe_gg_even_2) | 96.00 | 33.67 | 10 | caught |
| fast | as routed | 10 | ugg_2_2 (wp_oe_gg_even_2) | 43.78 | 94.19 | 0 | pass |
| fast | no extra NMOS | 10 | ugg_2_2 (wp_oe_gg_even_2) | 276.27 | 94.55 | 10 | caught |

`ks8_oe_d2` (drive 2; 42 at 2): every even node at or below its keeper at typ, slow, fast, the planted fault caught.

| corner | adder | even nodes | worst node | through current (µA) | its keeper peak (µA) | nodes over keeper | verdict |
|---|---|---|---|---|---|---|---|
| typ | as routed | 10 | ugg_2_7 (wp_oe_gg_even_2) | 23.32 | 57.70 | 0 | pass |
| typ | no extra NMOS | 10 | ugp_2_7 (wp_oe_gp_even_2) | 161.56 | 60.53 | 10 | caught |
| slow | as routed | 10 | ugg_2_7 (wp_oe_gg_even_2) | 13.43 | 34.89 | 0 | pass |
| slow | no extra NMOS | 10 | ugp_2_7 (wp_oe_gp_even_2) | 92.23 | 36.24 | 10 | caught |
| fast | as routed | 10 | ugg_2_7 (wp_oe_gg_even_2) | 41.60 | 91.93 | 0 | pass |
| fast | no extra NMOS | 10 | ugp_2_7 (wp_oe_gp_even_2) | 246.79 | 93.48 | 10 | caught |

`ks8_oe_d4` (drive 4; 35 at 2, 7 at 4): every even node at or below its keeper at typ, slow, fast, the planted fault caught.

| corner | adder | even nodes | worst node | through current (µA) | its keeper peak (µA) | nodes over keeper | verdict |
|---|---|---|---|---|---|---|---|
| typ | as routed | 10 | ugg_2_7 (wp_oe_gg_even_2) | 22.67 | 58.03 | 0 | pass |
| typ | no extra NMOS | 10 | ugg_2_5 (wp_oe_gg_even_2) | 143.58 | 55.19 | 10 | caught |
| slow | as routed | 10 | ugg_2_2 (wp_oe_gg_even_2) | 11.22 | 32.59 | 0 | pass |
| slow | no extra NMOS | 10 | ugg_2_2 (wp_oe_gg_even_2) | 80.63 | 33.17 | 10 | caught |
| fast | as routed | 10 | ugg_2_7 (wp_oe_gg_even_2) | 40.13 | 94.18 | 0 | pass |
| fast | no extra NMOS | 10 | ugg_2_7 (wp_oe_gg_even_2) | 238.22 | 95.59 | 10 | caught |

## Runs

| design | core (µm²) | corners | energy vectors | ngspice (s) | wall (s) | digest netlist / SPEF / cells |
|---|---|---|---|---|---|---|
| `ks8_dom` | 11278 | slow, typ | 72 (64 random + 8 delay) | 368 | 1786 (6 jobs) | a2c80606def7 / 25970a77f6de / 7e6828f83fbf |
| `ks8_dom_auto` | 11278 | slow, typ | 72 (64 random + 8 delay) | 472 | 1789 (6 jobs) | 76360b71fdda / 92745ca780d2 / 6845b44a4fd3 |
| `ks8_dom_d2` | 11278 | slow, typ | 72 (64 random + 8 delay) | 688 | 1816 (6 jobs) | 92b1715606ec / a0c7d5eb6300 / 234698ea11c8 |
| `ks8_dom_d4` | 11278 | slow, typ | 72 (64 random + 8 delay) | 952 | 1820 (6 jobs) | c29bb5187cc4 / 76e916595591 / 3b40eda41de4 |
| `ks8_d3l` | 11278 | slow, typ | 72 (64 random + 8 delay) | 481 | 1815 (6 jobs) | 17d4fe4d8c76 / 204f21cec9e0 / bf0b83464c9a |
| `ks8_d3l_auto` | 11278 | slow, typ | 72 (64 random + 8 delay) | 581 | 1829 (6 jobs) | 1446ca457611 / 45663056e6e0 / e09792149e4d |
| `ks8_d3l_d2` | 11278 | slow, typ | 72 (64 random + 8 delay) | 772 | 1843 (6 jobs) | 439a21021fbe / 977abbd20c7f / dbf8569b44e5 |
| `ks8_d3l_d4` | 11278 | slow, typ | 72 (64 random + 8 delay) | 956 | 1852 (6 jobs) | a1caa6de5292 / 00598701157c / d650e6f87bd6 |
| `ks8_oe` | 11278 | slow, typ | 72 (64 random + 8 delay) | 1023 | 1845 (6 jobs) | 83a323ff2190 / af5d5d7c46f9 / c0f06be54a01 |
| `ks8_oe_auto` | 11278 | slow, typ | 72 (64 random + 8 delay) | 1203 | 1859 (6 jobs) | 30b9a3fb874a / 6950026e11da / 72f0f1ff0ad7 |
| `ks8_oe_d2` | 11278 | slow, typ | 72 (64 random + 8 delay) | 1538 | 1867 (6 jobs) | f806f79c9bda / 9ee784628a15 / 52e69579470c |
| `ks8_oe_d4` | 11278 | slow, typ | 72 (64 random + 8 delay) | 1894 | 1877 (6 jobs) | 86828fb3ec8c / b577e1c7bd4e / 5fe4c3b7503a |
| `ks8_static` | 11278 | slow, typ | 72 (64 random + 8 delay) | 138 | 1862 (6 jobs) | 95861e46ab50 / dee908bf9f66 / 4a20300c8165 |
| `ks8_static_d2` | 11278 | slow, typ | 72 (64 random + 8 delay) | 146 | 1865 (6 jobs) | 7f0ba35b85d0 / baf11e7c3ede / 4a20300c8165 |

ngspice: the design's jobs' own run times added up; wall: from the start of the batch its row was simulated in (every design of a batch shares one pool of ngspice processes) to its last job.
