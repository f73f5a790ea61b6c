# Energy–delay fronts: the 8-bit adder by style and sizing

Written by `make front` (`python -m wuprefix.front`) from `front.json` beside this file.

Each point is one 8-bit Kogge–Stone adder routed and signed off by `make adder`'s steps (gate-level checks, ORFS, integrity, kit DRC and LVS) and simulated in ngspice by the comparison's row benches (`python -m wuprefix.compare --design`'s `compare.matrix`): its cells' extracted netlists and the routed SPEF, the comparison's stimulus, flip-flop loads, protocol and thresholds.  Evaluation delay: the slowest output over the delay vectors (checked on the netlist to reach every dot level and ripple the longest precharge chain); precharge delay: the last 50 % crossing of any net a dynamic cell drives after the precharge edge (dynamic styles only; thresholds as in `compare.md`'s *How it was measured*); energy per add: every supply (logic, domino clock tree, input drivers) over the random and delay vectors, each with its precharge; E·D: energy per add times evaluation delay.

Sizings: a dynamic style at drive 1 on every dot operator and sum XOR (`_d1`), by logical effort (`DRIVE=auto`, the design of `make pnr`, routed in `pnr/ks8_<style>/`'s fixed die), at drive 2 (`_d2`) and at drive 4 (`_d4`: the dots stay at drive 2, the largest drawn; the sum XOR at 4); the input buffers and the generate and propagate cells stay at drive 1 (`tree.drives`).  The forced drives' design folders are generated (`pnr/adder/`), the others are `pnr/ks8_*`; every 8-bit design has the same die and core (the generated die's minimum, `pnr/adder/floorplan.mk`, is `pnr/flow.mk`'s: core areas in the runs table).  The static adder: Yosys's Kogge–Stone mapped by ABC onto the kit's a21o, and2 and xor2 of one drive (`tree.static_ref`); the kit has a21o at 1, 2; and2 at 1, 2; xor2 at 1, so its sizings are kit drive 1 (`ks8_static`, the reference) and kit drive 2 (a21o_2, and2_2, xor2_1); no drive 4 exists.  'Cells by drive': the dynamic adders' dot operators and sum XORs at each drive, the static adder's cells.

A style's front is its Pareto set (no other sizing of the style both faster and lower in energy).  The static adder's energy at a delay is the least energy of a static sizing no slower than it (measured sizings only, no interpolation); a dynamic sizing beats it in energy when its own energy is lower (`front.crossing`).

## Figures at typ (1.20 V, 25 °C)

| style | sizing | design | cells by drive | evaluation (ps) | precharge (ps) | energy per add (pJ) | of which clock tree (pJ) | E·D (pJ·ps) | cell area (µm²) | on the front |
|---|---|---|---|---|---|---|---|---|---|---|
| domino | drive 1 | `ks8_dom` | 34 at 1 | 976 | 625 | 1.325 | 0.360 | 1294 | 1230.2 | yes |
| domino | auto (logical effort) | `ks8_dom_auto` | 13 at 1, 21 at 2 | 922 | 662 | 1.580 | 0.468 | 1458 | 1547.7 | yes |
| domino | drive 2 | `ks8_dom_d2` | 34 at 2 | 982 | 703 | 1.835 | 0.505 | 1803 | 1711.0 | no |
| domino | drive 4 | `ks8_dom_d4` | 27 at 2, 7 at 4 | 1116 | 807 | 2.182 | 0.507 | 2436 | 1863.4 | no |
| D3L | drive 1 | `ks8_d3l` | 34 at 1 | 970 | 888 | 1.075 | 0.000 | 1042 | 1455.1 | yes |
| D3L | auto (logical effort) | `ks8_d3l_auto` | 25 at 1, 9 at 2 | 956 | 858 | 1.177 | 0.000 | 1126 | 1567.6 | yes |
| D3L | drive 2 | `ks8_d3l_d2` | 34 at 2 | 954 | 892 | 1.551 | 0.000 | 1480 | 1861.6 | yes |
| D3L | drive 4 | `ks8_d3l_d4` | 27 at 2, 7 at 4 | 1017 | 999 | 1.861 | 0.000 | 1893 | 2014.0 | no |
| odd/even | drive 1 | `ks8_oe` | 34 at 1 | 911 | 857 | 1.067 | 0.000 | 971 | 1212.0 | yes |
| odd/even | auto (logical effort) | `ks8_oe_auto` | 21 at 1, 13 at 2 | 886 | 775 | 1.264 | 0.000 | 1120 | 1502.3 | yes |
| odd/even | drive 2 | `ks8_oe_d2` | 34 at 2 | 961 | 919 | 1.613 | 0.000 | 1550 | 1868.8 | no |
| odd/even | drive 4 | `ks8_oe_d4` | 27 at 2, 7 at 4 | 1037 | 1038 | 1.943 | 0.000 | 2014 | 2021.2 | no |
| static (kit) | kit drive 1 | `ks8_static` | 38 at 1 | 892 | — | 0.368 | 0.000 | 329 | 466.3 | yes |
| static (kit) | kit drive 2 | `ks8_static_d2` | 15 at 1, 23 at 2 | 874 | — | 0.403 | 0.000 | 352 | 508.0 | yes |

## Figures at slow (1.08 V, 125 °C)

| style | sizing | design | cells by drive | evaluation (ps) | precharge (ps) | energy per add (pJ) | of which clock tree (pJ) | E·D (pJ·ps) | cell area (µm²) | on the front |
|---|---|---|---|---|---|---|---|---|---|---|
| domino | drive 1 | `ks8_dom` | 34 at 1 | 1519 | 1041 | 1.050 | 0.286 | 1595 | 1230.2 | yes |
| domino | auto (logical effort) | `ks8_dom_auto` | 13 at 1, 21 at 2 | 1440 | 1086 | 1.256 | 0.374 | 1808 | 1547.7 | yes |
| domino | drive 2 | `ks8_dom_d2` | 34 at 2 | 1530 | 1170 | 1.452 | 0.401 | 2222 | 1711.0 | no |
| domino | drive 4 | `ks8_dom_d4` | 27 at 2, 7 at 4 | 1733 | 1352 | 1.719 | 0.403 | 2980 | 1863.4 | no |
| D3L | drive 1 | `ks8_d3l` | 34 at 1 | 1525 | 1445 | 0.852 | 0.000 | 1300 | 1455.1 | yes |
| D3L | auto (logical effort) | `ks8_d3l_auto` | 25 at 1, 9 at 2 | 1503 | 1395 | 0.929 | 0.000 | 1397 | 1567.6 | yes |
| D3L | drive 2 | `ks8_d3l_d2` | 34 at 2 | 1492 | 1446 | 1.223 | 0.000 | 1825 | 1861.6 | yes |
| D3L | drive 4 | `ks8_d3l_d4` | 27 at 2, 7 at 4 | 1586 | 1620 | 1.461 | 0.000 | 2317 | 2014.0 | no |
| odd/even | drive 1 | `ks8_oe` | 34 at 1 | 1426 | 1392 | 0.839 | 0.000 | 1196 | 1212.0 | yes |
| odd/even | auto (logical effort) | `ks8_oe_auto` | 21 at 1, 13 at 2 | 1387 | 1256 | 0.991 | 0.000 | 1374 | 1502.3 | yes |
| odd/even | drive 2 | `ks8_oe_d2` | 34 at 2 | 1497 | 1494 | 1.265 | 0.000 | 1894 | 1868.8 | no |
| odd/even | drive 4 | `ks8_oe_d4` | 27 at 2, 7 at 4 | 1611 | 1691 | 1.518 | 0.000 | 2446 | 2021.2 | no |
| static (kit) | kit drive 1 | `ks8_static` | 38 at 1 | 1398 | — | 0.294 | 0.000 | 410 | 466.3 | yes |
| static (kit) | kit drive 2 | `ks8_static_d2` | 15 at 1, 23 at 2 | 1359 | — | 0.319 | 0.000 | 433 | 508.0 | yes |

## Energy against delay

![energy per add against evaluation delay](front_energy_delay.png)

## The answer, read off the fronts

### typ (1.20 V, 25 °C)

- **domino** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_dom`, 3.60x the static energy):
  - at 922 ps, 1.580 pJ (`ks8_dom_auto`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.23;
  - at 976 ps, 1.325 pJ (`ks8_dom`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.28;
  - at 982 ps, 1.835 pJ (`ks8_dom_d2`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.20;
  - at 1116 ps, 2.182 pJ (`ks8_dom_d4`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.17;
- **D3L** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_d3l`, 2.92x the static energy):
  - at 954 ps, 1.551 pJ (`ks8_d3l_d2`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.24;
  - at 956 ps, 1.177 pJ (`ks8_d3l_auto`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.31;
  - at 970 ps, 1.075 pJ (`ks8_d3l`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.34;
  - at 1017 ps, 1.861 pJ (`ks8_d3l_d4`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.20;
- **odd/even** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_oe`, 2.90x the static energy):
  - at 886 ps, 1.264 pJ (`ks8_oe_auto`) it loses to the static adder, whose least energy at that delay is 874 ps, 0.403 pJ (`ks8_static_d2`): static / dynamic energy 0.32;
  - at 911 ps, 1.067 pJ (`ks8_oe`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.35;
  - at 961 ps, 1.613 pJ (`ks8_oe_d2`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.23;
  - at 1037 ps, 1.943 pJ (`ks8_oe_d4`) it loses to the static adder, whose least energy at that delay is 892 ps, 0.368 pJ (`ks8_static`): static / dynamic energy 0.19;

### slow (1.08 V, 125 °C)

- **domino** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_dom`, 3.58x the static energy):
  - at 1440 ps, 1.256 pJ (`ks8_dom_auto`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.23;
  - at 1519 ps, 1.050 pJ (`ks8_dom`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.28;
  - at 1530 ps, 1.452 pJ (`ks8_dom_d2`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.20;
  - at 1733 ps, 1.719 pJ (`ks8_dom_d4`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.17;
- **D3L** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_d3l`, 2.90x the static energy):
  - at 1492 ps, 1.223 pJ (`ks8_d3l_d2`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.24;
  - at 1503 ps, 0.929 pJ (`ks8_d3l_auto`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.32;
  - at 1525 ps, 0.852 pJ (`ks8_d3l`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.34;
  - at 1586 ps, 1.461 pJ (`ks8_d3l_d4`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.20;
- **odd/even** never beats the static adder in energy: at every delay it reaches, a static sizing is as fast with less energy (closest: `ks8_oe`, 2.86x the static energy):
  - at 1387 ps, 0.991 pJ (`ks8_oe_auto`) it loses to the static adder, whose least energy at that delay is 1359 ps, 0.319 pJ (`ks8_static_d2`): static / dynamic energy 0.32;
  - at 1426 ps, 0.839 pJ (`ks8_oe`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.35;
  - at 1497 ps, 1.265 pJ (`ks8_oe_d2`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.23;
  - at 1611 ps, 1.518 pJ (`ks8_oe_d4`) it loses to the static adder, whose least energy at that delay is 1398 ps, 0.294 pJ (`ks8_static`): static / dynamic energy 0.19;

### Fastest evaluation per style against the static adder's fastest, typ

| style | its fastest sizing | evaluation (ps) | static's fastest | evaluation (ps) | style / static |
|---|---|---|---|---|---|
| domino | `ks8_dom_auto` | 922 | `ks8_static_d2` | 874 | 1.06 |
| D3L | `ks8_d3l_d2` | 954 | `ks8_static_d2` | 874 | 1.09 |
| odd/even | `ks8_oe_auto` | 886 | `ks8_static_d2` | 874 | 1.01 |

## Runs

| design | core (µm²) | corners | energy vectors | ngspice (s) | wall (s) | digest netlist / SPEF / cells |
|---|---|---|---|---|---|---|
| `ks8_dom` | 11278 | slow, typ | 72 (64 random + 8 delay) | 424 | 1524 (2 jobs) | 77666ea933f4 / b171bdcd26b8 / 7e6828f83fbf |
| `ks8_dom_auto` | 11278 | slow, typ | 72 (64 random + 8 delay) | 477 | 2177 (2 jobs) | c8887b0dfb06 / 381acc88e629 / 6b17653f59ed |
| `ks8_dom_d2` | 11278 | slow, typ | 72 (64 random + 8 delay) | 592 | 1549 (2 jobs) | 070741ae832a / 37f1041b2597 / 67691a321d39 |
| `ks8_dom_d4` | 11278 | slow, typ | 72 (64 random + 8 delay) | 750 | 2255 (2 jobs) | 2e0978bc6da8 / 980ede0cfdf2 / be6972d7ff35 |
| `ks8_d3l` | 11278 | slow, typ | 72 (64 random + 8 delay) | 371 | 1561 (2 jobs) | 632403ede59e / 8acefde28581 / bf0b83464c9a |
| `ks8_d3l_auto` | 11278 | slow, typ | 72 (64 random + 8 delay) | 412 | 2152 (2 jobs) | 9dd4aae70f34 / f721f357a0b7 / b0d64a04f5e1 |
| `ks8_d3l_d2` | 11278 | slow, typ | 72 (64 random + 8 delay) | 546 | 1579 (2 jobs) | 0697715b9717 / e3d46116a666 / bee8131f5c04 |
| `ks8_d3l_d4` | 11278 | slow, typ | 72 (64 random + 8 delay) | 742 | 2227 (2 jobs) | 58d1ce4fdce9 / 2058d4063c01 / 0e033ccf75d5 |
| `ks8_oe` | 11278 | slow, typ | 72 (64 random + 8 delay) | 473 | 1591 (2 jobs) | f86767a81c70 / 50f13e484f3f / c0f06be54a01 |
| `ks8_oe_auto` | 11278 | slow, typ | 72 (64 random + 8 delay) | 708 | 2122 (2 jobs) | f4470a48aecd / 3d00c2ceaf35 / e7a5a4d098bd |
| `ks8_oe_d2` | 11278 | slow, typ | 72 (64 random + 8 delay) | 805 | 1607 (2 jobs) | 4d94449fcf8e / 185a672b77ed / 2026e69e9fe1 |
| `ks8_oe_d4` | 11278 | slow, typ | 72 (64 random + 8 delay) | 1085 | 2201 (2 jobs) | d7a3c1b51a2a / 040c5b90f123 / 11e9d82d198a |
| `ks8_static` | 11278 | slow, typ | 72 (64 random + 8 delay) | 186 | 2080 (2 jobs) | 95861e46ab50 / 957d3508dfe6 / 4a20300c8165 |
| `ks8_static_d2` | 11278 | slow, typ | 72 (64 random + 8 delay) | 150 | 2090 (2 jobs) | 7f0ba35b85d0 / c0f44e828638 / 4a20300c8165 |

ngspice: the design's jobs' own run times added up; wall: from the start of the batch its row was simulated in (every design of a batch shares one pool of ngspice processes) to its last job.
