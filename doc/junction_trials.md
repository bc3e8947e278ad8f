# Trials that mended the switch's junctions and the 1.3 V edge after extraction

This report records the trials that set the starting point of the refinement in rounds whose round 1 gave the committed
sizes (design review, fourth review, E3 to E6). Each trial is the tree of 670af77 with the changes in its row, drawn with `hipnel layout`, clean
in `signoff run --only drc,lvs,pex`, and simulated with

    signoff sim signoff/hipnel.toml transient powerup stress --corner ss_cold,tt,ff_hot --samples 0 -j 7
    signoff sim signoff/crossings.toml transient --corner sf_m40_caph_1v3,sf_m40_capl_1v3 --at vdd=1.3 --samples 0

on the extraction of its own layout. None of these trees was committed; the figures are those that the runs printed.
The limits are the specification's (`junction_forward` at most 0.3 V, `energy_cycle` at most 8 pJ, each delay at
most 10 ns); the design margins after extraction are those of the architecture's section "Sizing" (0.27 V, 7.2 pJ
at the three corners, 9.0 ns for the slower edge at the worst crossing at 1.3 V).

## The trials

| # | Change from the row above | `junction_forward` ss_cold / tt / ff_hot (V) | power-up peak of N1, ss_cold (V) | energy ss_cold / tt / ff_hot (pJ) | sf, -40 C, 1.3 V: slower edge (ns), energy (pJ) |
|---|---|---|---|---|---|
| 0 | the committed sizes and layout of 670af77 | 0.361 / 0.333 / 0.322 | 0.341 | 7.43 / 7.25 / 7.21 | does not switch (CI and sweep of earlier commits) |
| 1 | the switch's deep n-well on VSS (its ring on the VSS track); the PMOS row in an n-well of its own, lifted 1.3 um to keep 4.5 um from the deep n-well | 0.349 / 0.348 / 0.339 | 0.244 | 7.48 / 7.30 / 7.26 | not run |
| 2 | INV1P, INV1N and INV2P 0.25 um long, INV3P 1.26 um wide, N2's load 4 / 2 um, the stage tracks reordered so that STAGE1 and STAGE2, IN and INB, CROSS1 and CROSS2 are not neighbours, and the switch's tracks reordered once (N1, VDD, VSS, BOOT, IN, X, D1, N2, D2) | 0.295 / 0.278 / 0.255 | 0.218 | 7.33 / 7.14 / 7.08 | not run |
| 3 | the switch's tracks reordered again (N1, D1, VSS, BOOT, X, N2, VDD, IN, D2), so that IN is not next to BOOT | 0.246 / 0.243 / 0.249 | 0.202 | 7.33 / 7.12 / 7.06 | does not switch: 111 ns (caph), 110 ns (capl) |
| 4 | INV3P 1.26 / 0.15 um, no N2 load | 0.617 / 0.603 / 0.436 | 0.589 | 6.78 / 6.70 / 6.68 | 7.71 ns, 8.99 pJ (caph); 8.01 ns, 9.18 pJ (capl) |
| 5 | trial 4 with N2's load 4 / 2 um, and the switch's tracks reordered (N1, D1, VSS, BOOT, X, IN, D2, VDD, N2) so that the load's drop from above reaches N2 on the top track without crossing another | 0.607 / 0.585 / 0.448 | 0.587 | 7.21 / 7.05 / 7.03 | 8.20 ns, 9.14 pJ; 8.53 ns, 9.34 pJ |
| 6 | trial 5 with INV3P 3 / 0.5 um | not run | 0.221 | 7.41 / 7.21 / 7.18 | 9.86 ns, 9.28 pJ; 9.69 ns, 9.50 pJ |
| 7 | trial 5 with INV3P 2 / 0.35 um (the refinement's start) | not run | 0.278 | 7.30 / 7.12 / 7.07 | 8.85 ns, 9.73 pJ; 9.06 ns, 9.76 pJ |

## What each trial showed

- **The deep n-well on VSS** (trial 1) removed the power-up lift that VDD's ramp coupled into N1: the extraction's
  capacitance from N1 to VDD fell from 3.09 to 0.52 fF, and the power-up peak of N1 from 0.341 to 0.244 V at
  ss_cold. `junction_forward` then came from the first inverter's drain, kicked below VSS by IN's 100 ps fall
  (INV1N, drain to bulk, 0.349 V at ss_cold). The island's junction now sits at 0 to 1.3 V of reverse bias instead of
  1.5 to 2.8 V: the first cut's Cppw grew from 6.96 to 8.85 fF at tt (8.16 to 10.17 fF at ss_cold), and its V1 rose
  by 0.011 to 0.015 V at the three corners. `tests/test_v1.py` and `tests/test_junction.py` passed at the new bias.
  The energy rose by 0.05 pJ, from the larger cell.
- **Short first inverters and tracks apart** (trials 2 and 3) brought `junction_forward` to 0.25 V at the three
  corners. In trial 2 the largest forward bias was MN1's source junction of the second switch on IN's rise
  (0.295 V): IN's complement falling on the switch's IN track, next to BOOT, kicked BOOT below N1. Trial 3 put them
  apart.
- **The first IN pulse after a hold at sf, -40 C and 1.3 V** (trial 3): N2 of the switch that had been held boosted
  charges all of Cboost through INV3P and reached only 0.61 V of 1.3 V in the 50 ns half-period, so the next boost
  left BOOT at -0.51 V and the stage did not flip until the next edge. A stronger INV3P mends it (trials 4 to 7), but a
  short one follows VDD's ramp at power-up and lifts N1 through Cboost to 0.59 V whatever N2's load (trials 4 and 5);
  a long one is slow (trial 6).
- **The energy at sf, -40 C and 1.3 V** is 9.1 to 9.8 pJ wherever the shifter switches there. On the extraction of
  trial 7 at sf_m40_capl_1v3, the same run without the extracted capacitors read 5.39 pJ and a slower edge of
  4.67 ns against 9.45 pJ and 8.52 ns with them (the extracted resistors shorted in both); leaving out the capacitors on BOOT, on the stage
  nodes or on the chain's nets took 1.5, 1.6 and 0.7 pJ off. Pull-ups 1.5 and 2 times wider raised it to 10.6 and
  13.4 pJ; half-width MN6, MP3 or MN5, or cascodes of 2 um, moved it by less than 0.3 pJ, and pull-downs of 0.42 um took
  0.42 pJ off. These runs changed the extracted netlist's device lines in place (ngspice 45 in batch, the sweep's
  deck of that crossing).
