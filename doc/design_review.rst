Design review
=============

These tables follow each finding of the four reviews of the plan, and each fault found while building the switch
and the shifter, to the fix in the design and to the test or sign-off run that covers it. A row whose part is not
built yet names the rule that the part must meet and the row of ``signoff/pending`` that holds it open. A figure
names the run that made it. "The refinement of c6c8d76" is the earlier ``make refine`` run, whose loop hung each
net's wiring on that net to VSS; the committed sizes are those of round 1 of the refinement in rounds that
``design/refinement_report.txt`` records, and ``design/standby_hold.txt`` and ``design/bootstrap_report.txt`` are
their reports.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - Equation (1) predicts about twice the boost, because N2 falls while BOOT is still near VDD.
     - high
     - N2 comes from three inverters, the first two long-channel, so BOOT is below MN2's threshold before N2
       falls (BOOT at most 0.10 V and N1 at most 0.05 V at that moment in the V1 test, as ``hipnel/sizing.py``
       records). The prediction keeps the
       charge of both nodes at that moment (row 10). With the committed sizes Cboost is 10 to 15 times Cppw plus
       Cload (``design/bootstrap_report.txt``).
     - ``tests/test_v1.py::test_prediction_against_switch_with_linear_capacitors`` (three corners, 5%);
       ``signoff sim signoff/hipnel.toml bootstrap --schematic``; ``boot_prediction`` after extraction.
   * - 2
     - Dropping Cppw cannot fail the 15% check at the design point.
     - high
     - The V1 test adds the kit's ``pw2dn`` junction on N1, for the design point and for the case
       ``tests/cases/heavy_island.toml`` (a 24 by 24 um p-well, Cppw 0.8 to 1.5 times Cboost). The island
       was not enlarged to expose the fault.
     - ``tests/test_v1.py::test_prediction_against_switch_with_kit_junction`` (15%), the fault
       ``cppw_dropped`` (command ``make test-v1``), and ``tests/test_junction.py`` (Cppw against the
       ngspice junction charge, 5%).
   * - 3
     - Halving Cboost fails no binding row.
     - high
     - Cboost is sized for -1.25 V at the worst corner (ss_cold, low MIM), and ``boot_low`` holds BOOT at or
       below -1.15 V.
     - the fault ``cboost_halved`` against ``spec:boot_low_at_ss_cold``, the limit of ``boot_low`` at
       ss_cold: -1.107 V on the views of 670af77.
   * - 4
     - A thin-oxide MN1 planted in the SPICE template never reaches the extracted netlist.
     - medium
     - Every model and size is written once, in ``design/hipnel_nls.toml``, and the netlist writer and the
       layout writer both read it.
     - the fault ``mn1_thin_oxide`` (the table, rebuilt with ``make netlists layout``) against
       ``spec:stress_1v8_at_tt``, the limit of ``stress_1v8`` at tt: 2.818 V on the views of 670af77.
   * - 5
     - The standby bench passes a shifter without MN6.
     - high
     - The standby bench pushes OUT with 1 uA for 1 us in each state of IN in standby and reads OUT at the end
       of the push (R1). Without MN6, OUT keeps the 0 V it had until the push and then leaves VSS by volts.
     - ``tests/test_standby.py::test_push_moves_an_undriven_out_that_the_hold_alone_keeps_at_vss`` (ff_hot);
       the fault ``mn6_removed`` against ``spec:standby_in_low_at_ss_cold``, the limit of
       ``standby_in_low`` at ss_cold: 1208 mV on the views of 670af77.
   * - 6
     - A stage node floats in standby and OUT follows VNN when the pump restarts.
     - high
     - Each stage node has a keeper to VNN (0.42/2 um), gated by the other stage node, so the node whose
       pull-up is off is pulled to VNN in standby too. The keeper fights the pull-up while the stage flips,
       so the pull-up's width counts it (row 15).
     - ``restart_in_low`` and ``restart_in_high`` on the standby bench: VNN ramps back in 1 us and 100 us,
       with IN low and high, with and without IN toggling and coming back in standby (at most 4.7 mV and
       0.002 mV on the schematic with the wiring, in the end rows of the refinement of c6c8d76).
   * - 7
     - BOOT decays during a long hold, and the next edge forward-biases the N1 p-well.
     - medium
     - MP1 at 2/0.25 um holds N1 near VSS in the held state (R2), and the delay chain lets N2 rise only
       after it has lifted N1 far enough to release MN1, so that BOOT precharges ahead of N1 (row 19).
     - the stress bench starts each IN edge from BOOT and N1 at the held state's operating point, at VSS
       and half-way to V1; ``junction_forward`` at most 0.251 V on the schematic with the wiring (ss_cold, the
       refinement of c6c8d76), 0.361 V after extraction (row 27, E3).
   * - 8
     - The locked pending list had no rows for the switch's own layout.
     - medium
     - The locked list allows drc, lvs, pex and lef rows for ``hipnel_bootsw``. None is needed now.
     - ``signoff run signoff/hipnel.toml`` (check ``lock``) in CI.
   * - 9
     - The fault step overruns the CI budget.
     - medium
     - Every device-table fault rebuilds the netlists and both layouts (``make netlists layout``, R4),
       ``cppw_dropped`` runs only ``make test-v1``, no fault is aimed at the 40-sample row, and ``.ci/run``
       prints each step's time.
     - ``.ci/run`` step times.

Found while building the switch
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 10
     - The review's form of the prediction assumes N1 at VSS when N2 falls. With the delayed N2, MN2 turns off
       as BOOT falls through its threshold, and N1 keeps 0.03 to 0.05 V. On the Cppw-heavy case this moved
       the prediction by about 10%.
     - medium
     - The prediction keeps both levels: V1 = (Cload VB0 + (Cboost + Cppw) VN1 - Cboost VDD) / (Cboost +
       Cppw + Cload), with VB0 and VN1 measured where N2 crosses 99% of VDD. The sizing assumes 0.18 V and
       0.08 V.
     - ``tests/test_bench.py`` (the measures against the raw waveform), ``tests/test_v1.py``.
   * - 11
     - The kit's ``pw2dn`` junction model does not conserve charge on a floating node in ngspice 45: on the
       heavy case at ss_cold the boosted level moved from -0.69 V to -0.79 V with the time step alone.
     - medium
     - The V1 test runs with a 1 ps step ceiling, where the junction's charge agrees with the hand
       calculation within 5%. The extracted netlist has no such junction, so the sign-off bench is not
       affected.
     - ``tests/switch_runs.py`` (the step ceiling), ``tests/test_junction.py``.
   * - 12
     - The operating point with IN high cannot stand for the leaked level on its own: N1 is then held only
       by picoampere leakage, and ngspice put it at 0.20 V or at 0.48 V for two netlists that differ only by
       0 V sense sources.
     - low
     - The held state's operating point is started from a transient settled in that state, through a
       ``.nodeset`` of every node (``hipnel.operating``), and the stress bench also starts each edge from
       VSS and from half-way to V1 (S3).
     - ``tests/test_switch_cases.py::test_held_high_keeps_n1_within_the_forward_bias_limit``;
       ``tests/test_static.py``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Status
     - Rule for the part
     - Test, run or pending row
   * - S1
     - At power-up with IN low, the complement switch was never precharged, BOOT stays near VSS, and the
       stage can latch OUT at VNN.
     - handled on the schematic
     - The keepers set the stage by IN alone while the pull-ups have only VDD of drive. The third inverter
       of the switch is wide (4/0.35 um) so that it holds N2, and with it N1, near VSS while VDD ramps.
     - the standby bench powers every copy up from 0 V (VDD in 1 us, then VNN at the copy's ramp) with IN
       held low or high; its distances count in ``restart_in_low`` and ``restart_in_high``. N1 peaks at
       0.27 V during the ramp at ss_cold, inside ``junction_forward``.
   * - S2
     - In standby with IN high, MN5 ties OUT to VNN, which nothing drives once the pump stops, and leakage
       lifts both.
     - handled on the schematic
     - The standby bench models the stopped pump as its 100 pF reservoir, discharged through 10 kOhm and
       then held through 1 MOhm for 400 us, four time constants. ``hipnel hold`` finds the largest hold
       resistance at each corner from the standby operating point (``design/standby_hold.txt``). With the
       sizes of c6c8d76 it is 6.3 GOhm at tt and 5.0 GOhm at ss_cold, and at ff_hot every point of the sweep
       up to 100 GOhm holds, because VNN's own junctions keep it within 31 mV of VSS. The datasheet must state
       the least, 5.0 GOhm (row 25), as the requirement on the pump.
     - ``standby_in_high`` (at most 15.0 mV on the schematic with the wiring, ff_hot, the end rows of the
       refinement of c6c8d76); ``tests/test_standby.py``
       (the hold run against the standby bench at 1 MOhm, and the committed report against a fresh run).
   * - S3
     - A 100 us hold is too short to leak N1 and BOOT to their DC levels, so the stress bench cannot show
       the forward bias after a long hold, and the extracted netlist lacks the junction's leakage.
     - handled on the schematic
     - The stress bench sets BOOT and N1 of the boosted switch as initial conditions before each IN edge:
       at the held state's operating point, at VSS and half-way to V1.
     - ``stress_1v8``, ``stress_5v0`` and ``junction_forward``; ``tests/test_stress_bench.py``.
   * - S4
     - The Verilog model calls VNN 1, so VNN-domain logic that reads OUT sees the opposite level.
     - not built yet
     - OUT at VSS is 1 and OUT at VNN is 0. The model gives NOT IN while VNN is present and 1 in standby,
       and the agreement test and the datasheet use the same mapping.
     - ``build:view:verilog_model:polarity``.
   * - S5
     - At a select change the old and the new mux channels can conduct together for the difference between
       two shifters' edges.
     - not built yet
     - The decoder must break before make, with a gap longer than the worst difference between the
       shifter's edges, checked at every corner with the inputs at opposite rails.
     - ``build:cell:hipnel_mux4:break_before_make``.

Cases of the third review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Status
     - Fix, or the reason for none
     - Test, run or pending row
   * - R1
     - A push through a low-resistance switch charges the stopped pump's reservoir through MN5 with IN high,
       so every correct design fails ``standby_in_high``.
     - handled
     - OUT is pushed by 1 uA for 1 us and read at the end of the push, which puts 1 pC (10 mV) into the
       reservoir.
     - ``standby_in_high``: 15.0 mV at ff_hot on the schematic with the wiring (the end rows of the refinement
       of c6c8d76), of which 10 mV is the reservoir.
   * - R2
     - With IN held high, the leakage of MP1 and MP2 lifts BOOT and N1 above VSS until MN2 conducts, and
       the island is forward-biased against MN2's source.
     - fixed
     - MP1 goes from 2/0.15 um to 2/0.25 um. The operating point puts N1 at +0.200 V (tt), +0.145 V
       (ss_cold) and +0.310 V (ff_hot) before, and at +0.102 V, +0.144 V and +0.014 V after; at tt and
       ss_cold the level is set by junction leakage, not by MP1. MP2 is widened to 3 um so that BOOT still
       precharges ahead of N1 (row 19), and BOOT is back at 99% of VDD 2.2 ns (tt), 2.9 ns (ss_cold) and
       1.8 ns (ff_hot) after IN falls, against 50 ns of low time. ``boot_low`` and ``boot_prediction``
       still hold after extraction (-1.252 V and 2.3% at their worst).
     - ``tests/test_switch_cases.py`` (the held level and the precharge time at three corners).
   * - R3
     - A 400-run refinement budget cannot finish a search.
     - handled
     - ``hipnel refine`` keeps one ngspice per corner (``ngspice -p``), loads its deck once and moves the
       sizes with ``alterparam`` and ``reset``; seven variables (three width ratios, two scales of the first
       cut, Cboost's side and the chain's strength); the transient bench, the settling run of the static
       bench and the 1.3 V point in the loop; a budget of 100 candidate points. The end check is the
       sign-off's own since issue 15: ``signoff sim`` of the levels, standby, static, stress, bootstrap and
       transient benches with ``--schematic`` and the 40 mismatch samples, on the chosen sizes' views with the
       wiring, and the report reads its ``spec/values.csv``. The deck loads in about 0.3 s and a reset takes
       about 0.06 s, against 1 to 4 s for a candidate's runs at one corner (measured when the refinement
       landed, aedcd46). The refinement of c6c8d76, from the previous device table, ran 79 candidate points and
       chose candidate 77: 559 transients in the three ngspice processes, then 58 bench runs of the former own
       end check, in 594 s (``design/refinement_report.txt``).
     - ``tests/test_refine.py``: a bounded search at tt from the committed sizes, the loop's figures against
       ``signoff sim`` of the transient, bootstrap and static benches at tt and ff_hot, the end check's reading
       of what signoff leaves (a garbled or missing ``values.csv``, a row left out, too few samples, a row that
       signoff finds unmet, no ``signoff`` on PATH), and the budget, bound and missing-figure errors.
   * - R4
     - Device-table faults that rebuild only the netlists stop being caught once layouts exist.
     - handled
     - Every table fault rebuilds the netlists and both layouts (``make netlists layout``), because the
       shifter's GDS holds the switch. ``mn6_removed`` and ``pullup_quarter_width`` change the shifter alone,
       yet the shifter cannot be redrawn over the switch as built: Magic then reads the switch's generated
       devices back from their .mag files and writes a GDS with 36 problems, which lvs refused (seen on a
       patched copy), so the switch is redrawn first, about 4 s more. ``mn6_removed`` also takes MN6 out of
       the shifter's floorplan.
       The table patches are written from the committed files by ``tests/faults/write_patches.py``. Every
       table fault now runs on the extracted shifter, and ``cppw_dropped`` stays a command fault on the V1
       test. The shifter's Magic run also rewrote the switch's device cells, which made the build fail at
       random (E1).
     - the faults check of ``.ci/run``, whose step times it prints; ``tests/test_faults.py``.
   * - R5
     - The standby and stress sequences run hundreds of microseconds.
     - handled
     - The standby bench runs eight copies of the shifter in one deck at each corner, with a 500 ns maximum
       step and breakpoints every 10 ns through each fast phase. The stress bench reruns the transient and
       standby decks with every node saved, and its edges from leaked levels in one more deck. On the
       extracted shifter, with wire resistance, the spec check took 658 s on this machine, against 84 s on
       the schematic, most of it in the standby and stress benches.
     - ``.ci/run`` step times.

Cases of the first landing of the switch
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Status
     - Fix, or the reason for none
     - Test, run or pending row
   * - L1
     - The switch's layout cannot be placed twice mirrored, its only edge pin is IN, no metal5 blockage
       covers Cboost, and its floorplan is code that draws single fingers and places no subcell.
     - fixed
     - Floorplans are data (``floorplans/``) realised by one placer, ``hipnel.placer``: rows in wells with
       their taps, one channel of tracks per row, pins on the left and right edges, instances with their
       orientation, and multi-finger devices. Each built cell records its halo in ``lef/{cell}.halo.toml``, the
       placer refuses an instance inside another's halo, and the LEF blocks metal5 over Cboost. The switch is
       redrawn from its floorplan with IN, BOOT and VDD on its left edge and VSS on its right, and its bottom
       plate keeps 0.6 um from the right edge, 0.66 um from the bottom edge and more from the others. In the
       sign-off run of 8557f90 the switch measured 14.14 x 12.59 um (178.9 um2 from lvs), its extracted netlist
       held 57.3 fF of wiring capacitance in all, and BOOT fell to -1.246 V at ss_cold; the same figures from
       the run of commit 3772c1d, drawn by the former writer, were 181.8 um2, 51.6 fF and -1.2605 V. With the
       sizes of c6c8d76 it measures 13.99 x 12.585 um (``lef/hipnel_bootsw.lef``). The shifter is drawn by the
       same placer from ``floorplans/hipnel_nls.toml``, with the two switches mirrored. Summed by
       net over both ends of each capacitor, VDD gains 5.3 fF (the VDD track across the channel and its ties),
       VSS 3.6 fF, BOOT 1.2 fF (its track to the left edge) and N1 0.5 fF.
     - ``tests/test_placer.py`` (fit errors, a device with no well, a well with no tap, an instance inside the
       halo at the least gap and 0.01 um less, a mirrored instance built by Magic, a multi-finger inverter
       checked by Magic's full DRC and extraction); ``tests/test_layout.py`` (pins on the edge, metal5 over
       Cboost, the halo against a hand calculation, the shifter's run leaving the switch's cells alone); the
       sign-off's drc, lvs, pex, lef and rebuilt of both cells and the rows ``boot_low`` and
       ``boot_prediction``.
   * - L2
     - The delay chain sets the delay at low supply: at ss_cold and 1.0 V, N2 falls about 115 ns after IN on
       the schematic of the landed switch.
     - handled, not fixed
     - The refinement takes the chain's second inverter among its variables (``chain_strength``). The
       refinement of 8557f90 made it slower than the first cut (lengths 0.82 and 1.09 um against 0.75 and
       1 um), because N2 must fall only once BOOT has discharged. The refinement of c6c8d76, with the wiring
       in its loop, started there and made it faster, at 0.45 and 0.6 um. With these sizes the chain takes 52
       to 76% of the delay at 1.3 V, and at 1.0 V no corner switches within 10 ns: only at ff_hot does OUT
       follow IN within the half-period (9.19 and 22.40 ns, the chain 4.59 and 4.88 ns of them).
     - ``design/refinement_report.txt`` (the supplies table of the refinement of c6c8d76); the stretch row
       ``vdd_1v0_switching``, printed at every corner.

Found while building the shifter
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 13
     - The plan sets the pull-down drive at the magnitude of VNN minus the threshold of MN3 or MN4 with its body at VNN
       (about 1.25 V at tt). MN4 holds the cross-coupled gate far lower in its subthreshold region, at
       -0.62 V at tt, -0.85 V at ss_cold and -0.54 V at ff_hot, so the pull-down sees about 2.7 V, as much
       as the boosted pull-up.
     - medium
     - The sizing reads that level from an operating point of MN4 loaded by the off pull-down, at each
       corner, and takes the pull-down's current there (``design/bootstrap_report.txt``).
     - ``tests/test_sizing.py`` (the level against the shifter's own operating point, within 0.1 V).
   * - 14
     - MN5 and MP3 share their gate, so both conduct while stage1 ramps through about 1.7 V of its 4.8 V
       swing. With the first cut of the stage (MN5 at 2 um, MP3 at 4 um) this took 6.1 to 6.3 pJ a cycle on
       the schematic, against the design target of 6 pJ.
     - low
     - MN5 at 1 um and MP3 at 2 um in the first cut, where the cycle takes 5.57 to 5.71 pJ. The refinement
       takes both among its variables (``driver_scale``). The refinement of 8557f90 brought them to 0.5 and
       1 um, the lower bound; the refinement of c6c8d76, with the wiring in its loop, widened them to 1.42 and
       2.83 um, at 6.61 to 6.83 pJ and with the delays under 4.2 ns at 1.5 V on the schematic with the wiring
       (``design/refinement_report.txt``).
     - ``energy_cycle`` and the delay rows on the schematic.
   * - 15
     - The pull-up must overcome the pull-down and the keeper of its own stage node together.
     - medium
     - The pull-up's width gives twice their current at the worst corner, with BOOT at the target V1
       (4.95 um against a 0.5/0.5 um pull-down and a 0.42/2 um keeper, the first cut); the refinement of
       c6c8d76 takes 2.99 um. A quarter of that width, 0.75 um, fails ``delay_to_vnn`` (the fault below,
       caught in the CI run of a1d4691).
     - the fault ``pullup_quarter_width`` against ``spec:delay_to_vnn_at_ss_cold``, the limit of
       ``delay_to_vnn`` at ss_cold, where OUT never falls (50 ns) on the views of 670af77.
   * - 16
     - At VDD 1.0 V the shifter with the sizes of c6c8d76 switches within 10 ns at no corner. At tt and
       ss_cold OUT does not follow IN within the half-period, and at ff_hot it takes 9.19 and 22.40 ns
       (``design/refinement_report.txt``), because the switch's delay chain is slow there (L2).
     - low
     - Not fixed. The 1.0 V row is a stretch row. The refinement takes the chain's second inverter among its
       variables and shortens it (L2), which is not enough at 1.0 V.
     - the stretch row ``vdd_1v0_switching``, printed.
   * - 17
     - The stage nodes overshoot VDD at each edge and forward-bias the off pull-up's drain, by up to 0.76 V
       at ff_hot with the first cut. A long keeper (0.42/8 um) couples one stage node's 4.8 V swing onto the
       other through its gate, and the pull-up that turns off injects its channel charge into a stage node
       that nothing else holds yet.
     - high
     - The keepers are 0.42/2 um, and each stage node carries a 5 V NMOS capacitor to VNN (3/1.5 um in the
       first cut, 0.75/1.5 um after the refinement of c6c8d76), inverted while the node is high. The first
       cut's pull-up widens to 4.95 um, because the shorter keeper draws more.
     - ``stress_5v0`` (at most 4.99 V on the schematic with the wiring, the refinement of c6c8d76; 5.11 V after
       extraction in the CI run of db0c1a4) and ``junction_forward``.
   * - 18
     - The 100 ps edges of IN kick the drains of the switch's long inverters through their gates: d1 and d2
       went 0.32 to 0.43 V beyond the rails and the third inverter saw 2.08 V between drain and gate.
     - high
     - Each inverter drives a gate several times its own half gate capacitance (inv1 0.42/0.5 um, inv2
       p 0.42/0.75 and n 0.42/1 um in the first cut and 0.42/0.45 and 0.42/0.6 um after the refinement of
       c6c8d76, inv3 p 0.84/0.5 and n 4/0.35 um).
     - ``stress_1v8`` (at most 1.71 V on the schematic with the wiring, the refinement of c6c8d76; 1.83 V after
       extraction in the CI run of db0c1a4) and ``junction_forward``.
   * - 19
     - When IN falls, MN1 stays on with its gate at VSS while N1 is below its threshold, so BOOT cannot
       precharge until N2 has risen and lifted N1. A late N2 keeps the pull-up on against the other side
       (600 uA from VNN, 10 to 23 pJ a cycle), and an early, fast N2 lifts N1 above BOOT and above VSS.
     - high
     - N2 rises early, but through the chain's slow path, and MP2 is 3 um wide, so that BOOT stays ahead of
       N1. The trade between this and energy is the refinement's to make.
     - ``junction_forward`` and ``energy_cycle`` (at most 6.83 pJ on the schematic with the wiring, ss_cold,
       the refinement of c6c8d76).
   * - 20
     - At power-up at ss_cold, every device is below threshold while VDD ramps through 0.6 V, and N1 rises
       with N2 and BOOT by capacitive division to 0.30 V.
     - medium
     - The third inverter's NMOS is 4 um wide, which holds N2 near VSS; N1 then peaks at 0.27 V.
     - ``junction_forward`` (the standby stimulus of the stress bench).
   * - 21
     - MP1 at 4/0.5 um, the first repair of R2, couples IN's edge into node X through its gate and lifts X
       0.45 V above VDD.
     - medium
     - MP1 is 2/0.25 um.
     - ``junction_forward``.
   * - 22
     - spicelib keeps a copy of the whole data block for each trace it reads from a raw file, so the stress
       bench's 989 traces took more than 20 GB, and ``hipnel.ngspice`` took a printed figure whose name
       starts with ``error`` for an ngspice error.
     - medium
     - ``hipnel.measure.read`` asks for every trace when it opens the file, and the error pattern needs a
       word boundary after ``Error``.
     - ``tests/test_ngspice.py``; the stress bench in ``signoff run``.
   * - 23
     - The first refinement held the loop's forward bias at the row's 0.3 V and chose a point at 0.300 V
       (ff_hot) in the loop's transient, which the stress bench, with its edges from leaked levels, put at
       0.316 V (tt) and 0.322 V (ff_hot). The junction that binds is the island's, at MN2's source, as BOOT
       discharges into N1 after IN rises.
     - medium
     - The loop holds its forward bias 0.05 V inside the row (0.25 V), the first cut's gap between the two
       (0.229 V against 0.271 V at ss_cold) with room to spare. The point of the refinement of c6c8d76 reads
       0.250 V in the loop and 0.251 V on the stress bench, both on the schematic with the wiring (ss_cold),
       and 0.361 V after extraction (row 27).
     - ``junction_forward``; ``tests/test_refine.py`` (the loop's bounds from the rows).
   * - 24
     - Extraction lifts BOOT's low level by about 0.09 V (-1.344 V on the schematic, -1.252 V after
       extraction, ss_cold, first cut), so a loop that held the schematic at Cboost's target of -1.25 V
       would leave ``boot_low`` near its -1.15 V limit after extraction.
     - medium
     - The first refinement held the schematic's level at -1.35 V, 0.10 V below the target. Since the loop
       carries the extracted wiring (row 26) it holds Cboost's target of -1.25 V, 0.10 V inside the row's
       limit (``BOOT_WIRING_V`` is 0 in ``hipnel/refine.py``).
     - ``boot_low`` after extraction in ``signoff run``.
   * - 25
     - A refinement that scaled MN6 with MN5 and MP3 took MN6 to 0.5 um for 0.1 pJ and brought the pump's
       hold requirement at ff_hot from above 100 GOhm to 0.50 GOhm.
     - low
     - MN6 holds OUT at VSS in standby and stays at its first cut, 1 um. With the sizes refined over the
       wiring (MP3 at 2.83 um) the requirement is 5.0 GOhm, set at ss_cold (``design/standby_hold.txt``),
       which the datasheet must state.
     - ``tests/test_standby.py`` (the committed hold report against a fresh run).
   * - 26
     - The schematic benches carry no wiring. The first layout of the shifter, extracted with wire
       resistance, read 8.74 pJ a cycle at tt against the 8 pJ limit (5.69 pJ on the schematic), 5.4 ns of
       delay at tt (3.2 ns), no sample switching at 1.3 V and 0.355 V of forward bias. Runs of the
       extracted netlist with parts of it taken out gave the cause: without its resistors it read 8.80 pJ,
       without its capacitors 5.69 pJ, and without the capacitors of the chain's D1 and D2 alone 7.11 pJ
       and 3.66 ns, because the chain's weak second inverter sets when N2 falls and so when BOOT is boosted.
     - high
     - The placer lines the chain's small devices up on the channel (``align = "channel"``), which took D1
       and D2 from 6.6 and 5.9 fF to 4.9 and 5.0 fF. ``hipnel wiring`` writes the extracted shifter's
       wiring per net into ``design/wiring.toml``, and the refinement hangs it on each net as a capacitor to
       VSS, in the loop and in the benches at its end. Its energy bound is 7 pJ, BOOT is held at Cboost's
       target of -1.25 V and the 1.3 V delay 2 ns inside the row. After extraction the refined sizes give
       7.43 pJ (ss_cold), 4.89 ns (delay_to_gnd, ss_cold) and -1.273 V of BOOT, every row met but two.
     - The spec check of ``signoff run``; ``tests/test_wiring.py``.
   * - 27
     - After extraction with the refined sizes, ``junction_forward`` reads 0.361 V at ss_cold (0.322 V at
       ff_hot) against 0.3 V, at MN2 of a switch during power-up and on the edges from held levels, and 5
       of the 40 samples at 1.3 V miss the 10 ns (their slower edge 8.69 to 10.87 ns, the loop's 7.79 ns).
     - high
     - Not fixed. A search with the chain's two edges as separate variables, the forward bias held at 0.18 V
       and the 1.3 V delay at 7 ns, stopped after 57 candidate points, had found no point that holds them, and none of its candidates went below
       0.215 V of forward bias in its loop, so the cause is not the chain's timing alone. That search is not part of the committed refinement.
     - ``signoff/pending`` (both rows, with their figures).
   * - 28
     - COBYQA in this scipy asked for a point past its bounds (``cboost_side`` at 12.34 um of 6 to 12), which
       stopped the refinement with an error.
     - low
     - The search takes each point on the nearest face of the unit cube.
     - ``hipnel/refine.py`` (``search``).
   * - 29
     - From the first cut, the refinement over the wiring found no point that holds every bound in 60 and
       then 100 candidate points, the nearest missing the 1.3 V delay by 0.5%.
     - medium
     - ``make refine`` starts from the committed device table, the previous refinement. From there 79
       candidate points found one (``design/refinement_report.txt``).
     - ``design/refinement_report.txt``.
   * - 30
     - At ss_cold a short IN pulse or slow IN edge leaves Cboost short of charge, and OUT stays at the wrong
       rail, drawing current from VNN.
     - medium
     - Not fixed. The README's opening gives the IN timing required.
     - none

Cases of the fourth review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - E1
     - The layout build failed at random. A clean-clone CI run of a1d4691 ended in ``SIGNOFF FAIL`` because
       the build of ``cboost_halved`` stopped on Magic's "writing out-of-date timestamp for
       sky130_fd_pr__nfet_g5v0d10v5_68MXCR", and two of four plain rebuilds stopped the same way. The
       shifter's MN6 has the parameters of the switch's MN1, and the kit's generator names a device cell by
       its parameters, so the shifter's Magic run read the switch's cell back, drew the device into it again
       and wrote it, with every other cell that it had loaded (``writeall force``). Magic gives a changed
       cell a new timestamp only when the clock has left the second that the cell already carries, so the
       write failed whenever both runs fell in one second. The rewrite also dropped the half-lambda grid of
       the switch's device cells, and the shifter's metal3 halo was read from those cells as 0.635 um where
       the drawn bottom plate gives 0.640 um.
     - high
     - The Magic script places a device whose cell a subcell already uses as it stands, without drawing it
       again, and writes only the top cell and the device cells that it drew. Magic's messages stay errors.
       ``lef/hipnel_nls.halo.toml`` now holds 0.640 um, which a KLayout reading of the shifter's GDS gives
       too (34.945 um of cell height less the plate's top at 34.385 um, from 1.2 um).
     - ``tests/test_layout.py::test_shifter_run_leaves_the_switch_cells_alone``: both runs under a frozen
       clock (libfaketime), so that every cell carries the second of the shifter's write. On the script of
       a1d4691 it failed with the timestamp error in three runs of three; with the fix it passes and the
       switch's .mag files are unchanged. On a clean clone of 05f088e, ten plain rebuilds (``make netlists
       layout`` after ``touch design/hipnel_nls.toml``) all passed, and so did one in a ``cp -a`` copy of that
       clone with a ``.venv`` of its own, whose LEF views and halos equal the committed ones.
   * - E2
     - The refinement's loop hangs each net's extracted wiring on that net to VSS, and the schematic's devices
       carry no diffusion areas. The loop read the power-up peak of N1 as 0.10 V against 0.36 V after
       extraction, and the slower edge at 1.3 V and ss_cold as 7.8 ns against 9.4 ns.
     - high
     - The loop runs the shifter flat under the extraction's net names (``hipnel/flat.py``), with every
       capacitor of the latest extraction between the two nets that it joins and the ``NET__*`` pieces of a net
       merged into it, and the bootstrap bench's switch beside it with the switch's own extraction. The netlist
       writer gives every transistor ``ad``, ``as``, ``pd`` and ``ps`` from its finger geometry
       (``hipnel/mos.py``). The power-up bench (``benches/powerup.sp``, VDD ramped from 0 V over 3 us with IN low
       and high) runs in the loop and as the recorded row ``powerup_n1``. The loop runs at the three corners
       and at the worst crossing at 1.3 V of the latest sweep, with the design margins after extraction as its
       bounds, and ``make refine`` runs in rounds of sweep, loop, draw, extract and ``signoff sim`` after
       extraction (``hipnel/rounds.py``).
     - ``tests/test_refine.py::test_the_loop_agrees_with_signoff_sim_after_extraction``: at the committed
       point and ss_cold, the loop read the power-up peak of N1 as 0.3406 V against 0.3409 V from ``signoff
       sim`` of the power-up bench on the extracted netlist, and the slower edge at 1.3 V as 8.947 ns against
       9.405 ns (4.9% apart, inside the 5% of the test; the loop carries no wire resistance). Run on the tree
       of 7988a0f. ``tests/test_diffusion.py``: the written areas and perimeters of a two-finger NMOS and a
       three-finger PMOS against Magic's flat extraction of their layout, summed by net. One round of ``make
       refine ROUNDS=1`` from the committed point on a clean clone of 5d1d657 (2627 s: the sweep 1452 s, the
       loop's 100 points 547 s) found no point that held every bound of the loop; at the point it drew, the loop
       read the power-up peak of N1 within 0.006 V and the energy within 1.7% of ``signoff sim`` after
       extraction, but the delays 5 to 7% short, the slower 1.3 V edge at ss_cold 9.21 against 9.90 ns and the
       one at the worst crossing (sf_m40_caph_1v3) 13.94 against 15.98 ns, so away from the committed point
       the loop's edges are optimistic by more than the 5% of the test.
   * - E3
     - ``junction_forward`` reads 0.361 V at ss_cold after extraction: N1 floats at about 40% of the ramping
       VDD at power-up and its coupling to VDD lifts it above MN2's source, a 100 ps fall of IN kicks the
       first inverter's drain 0.333 V below VSS, and the stage nodes on neighbouring tracks kick each other
       0.306 V above VDD.
     - high
     - The switch's deep n-well is tied to VSS (its n-well ring on the VSS track), and the PMOS row sits in an
       n-well of its own on VDD, lifted 1.3 um to keep 4.5 um from it; the first cut reads Cppw at the new bias
       (0 to 1.3 V of reverse bias). The first inverter and the second PMOS are 0.25 um long. The switch's
       tracks and the stage's are ordered so that no two neighbours move in opposite directions on an edge of
       IN (STAGE1 and STAGE2, IN and INB, CROSS1 and CROSS2 apart, BOOT and IN apart). N2's load and the third
       PMOS are sized by the refinement (E6).
     - ``doc/junction_trials.md``: ``signoff sim`` of the stress, power-up and transient benches on the
       extraction of each trial's layout (trees of 670af77 with the listed changes, not committed). The deep
       n-well on VSS alone took the power-up peak of N1 from 0.341 to 0.244 V and the extraction's N1 to VDD
       capacitance from 3.09 to 0.52 fF; ``junction_forward`` then came from the first inverter's drain at
       0.349 V. With the short inverters and the tracks apart it read 0.246, 0.243 and 0.249 V at ss_cold, tt and
       ff_hot. Equation (1) at the new bias: Cppw 6.96 to 8.85 fF at tt, V1 0.011 to 0.015 V less negative;
       ``tests/test_v1.py`` and ``tests/test_junction.py`` pass. After the refinement (round 1 of the run that
       ``design/refinement_report.txt`` records), ``junction_forward`` read 0.2726 V at ss_cold, inside the
       row and 0.0026 V past the 0.27 V design margin, and 0.251 to 0.273 V at the three corners.
       ``tests/test_placer.py``: the placer's model of the generator's own n-well against the built GDS, and
       the PMOS row 0.05 um lower refused for the deep n-well's spacing.
   * - E4
     - 35 of the 40 CI samples switch within 10 ns at 1.3 V and ss_cold after extraction (170 of 200 in a
       longer run). Every failure is the delay to VSS, and the chain from IN to N2 is 62% of the edge.
     - high
     - The first inverter and the second PMOS are short, the chain's tracks are apart, and the slowest of
       the 40 samples is held at 8.5 ns after extraction as a design margin, a bound of the loop (7.3 ns on its
       nominal edge) and a figure of each round's check.
     - ``low_vdd_switching`` in CI. Round 1 of the refinement's run: 40 of 40 samples switch at 1.3 V and
       ss_cold after extraction, the slower edge 5.41 to 6.48 ns (mean 5.85 ns, standard deviation 0.22 ns),
       against 35 of 40 and up to 10.87 ns before. The 200-sample run was not made in this work item.
   * - E5
     - The committed sizes do not switch at 1.3 V at sf, -40 C with either passives, a crossing that the
       plan's pairing of temperatures and passives left out. In the kit's parameters sf has the fast NMOS
       and the slow PMOS.
     - high
     - Every process at -40 C and 125 C, each with low and high passives, at 1.5 V and 1.3 V, on each
       refinement round's extracted netlist, and the worst 1.3 V crossing as a corner of the loop. The switch's
       third PMOS charges Cboost after a hold (E6), so the shifter switches at every crossing. Of the crossings at
       1.5 V within 10% of a limit, each row's worst is to be kept as a corner of ``signoff/hipnel.toml``: ff,
       -40 C, high passives for the energy is kept; fs, 125 C, high passives for ``junction_forward`` (0.2942 V)
       and ``stress_5v0`` is not, because there the bootstrap bench's post script gives no ``boot_low`` (BOOT
       still at 0.545 V when N2 starts to fall, outside the load curve of its V1 prediction). A
       crossing at 1.3 V is not kept as a corner, because every row would run at 1.3 V there, and ``boot_low``,
       specified at 1.5 V, read -1.144 V at 1.3 V (ss, -40 C, high passives, on the refinement's start). Not mended: the energy at -40 C, at eight crossings (below).
     - The sweep that started round 2 of the refinement's run, on round 1's layout (the committed one), is
       ``doc/crossings.md`` (1506 s): every crossing switches, and eight read ``energy_cycle`` above 8 pJ, sf at
       -40 C at 1.3 V (12.65 and 13.05 pJ) and at 1.5 V (8.68 and 9.04 pJ), and tt, ss and ff at -40 C, 1.3 V
       (8.03 to 8.75 pJ); the refinement's start read 7.40 to 9.76 pJ at those eight, and only sf at -40 C,
       1.3 V failed. The refinement widened the pull-ups from 2.99 to 3.67 um, and wider pull-ups raise the
       energy there (``doc/junction_trials.md``); the loop bounded no energy at the crossing, after a first run
       that bounded it at 8 pJ found no point below 8.64 pJ and traded the energy at tt up to 7.41 pJ. Each of
       the eight has a row ``build:study:corner_crossings:NAME`` in ``signoff/pending`` with its figure, cause
       and attempts. ``tests/test_crossings.py`` as before.
   * - E6
     - The trial that met every binding row after extraction at the three corners read ``junction_forward``
       0.326 V and 7.86 pJ at sf, -40 C, and did not switch at 1.3 V there.
     - high
     - Planned: the N2 hold capacitor and the third inverter become refinement variables, the power-up peak
       is in the loop, and the deep n-well tied to VSS is evaluated against them.
     - N2's load (``n2_load``: a 2 um long ``nfet_01v8`` from N2 to VSS, left out of the table below 0.42 um,
       drawn above the channel where the table has it) and the third PMOS (``inv3p_scale``, now 0.5 to 5 times
       a first cut of 0.84 / 0.35 um) are variables of the loop, which runs at the three corners and the worst
       crossing at 1.3 V on each round's extraction (E2). N2 lies on the switch's top track, so that the load's
       drop crosses no other; Cboost's side is held at 9 um or more, where its bottom plate reaches that track.
       A short third PMOS follows VDD's ramp at power-up and lifts N1 through Cboost to 0.59 V whatever N2's
       load, and a long one cannot charge Cboost after a hold at sf, -40 C and 1.3 V, so its length is 0.35 um.
     - ``doc/junction_trials.md``, trials 3 to 7. Round 1 of the refinement's run chose N2's load 3.83 um and
       INV3P 1.66 / 0.35 um, and after extraction met every binding row at the three corners with energy 6.89
       to 6.96 pJ, and the slower edge 7.24 ns at the worst crossing at 1.3 V (sf_m40_capl_1v3); the energy
       there read 12.65 pJ (E5). A probe of the loop's points, each drawn with ``hipnel layout``, found every
       combination of the chain's strength, the third PMOS and the load at their bounds drawable, and Cboost
       below 9 um not.
   * - E7
     - Each corner kept from the crossings adds up to 160 s of spec and 314 s of faults, because each
       simulating fault reruns its row at every corner.
     - medium
     - Part built. Each simulating fault aims at a project row with the limit of its specification row at
       the one corner where the patched copy misses it furthest (``boot_low``, ``delay_to_vnn`` and
       ``standby_in_low`` at ss_cold, ``stress_1v8`` at tt), and the specification's rows still run at every
       corner in the spec step. Merging the failing crossings into as few kept corners as possible is still
       planned.
     - ``signoff run signoff/hipnel.toml --only faults -j 3`` on the views of 670af77 caught all five faults.
       The four simulating faults took 12, 21, 317 and 478 s against 24, 44, 827 and 1257 s with their rows
       at every corner. The step took 3729 s against 3735 s, because with ``--only`` it also runs the whole
       specification without a fault on one core (3152 and 2389 s, the machine busier in the second run),
       and the last fault waited for it. The work item that closes the rows after extraction measures
       ``.ci/run`` step times before and after each kept corner.
   * - E8
     - ``wiring.annotate`` leaves out, without an error, any net that the schematic does not name
       (``tests/test_wiring.py`` asserts it), cannot place a capacitor between two cells, and loses the
       capacitance of a net renamed by a new extraction.
     - medium
     - The loop runs a flat netlist with the extraction's net names and one capacitor for each pair of nets
       that the extraction joins, and the check reads the written capacitors back: a round fails, naming the
       net, when a capacitor names a net that the loop lacks or when the capacitance carried on a net differs
       from the extraction's on that net by more than 1%. ``hipnel wiring``, ``design/wiring.toml`` and the
       test that asserted the dropping are gone.
     - ``tests/test_flat.py`` with the cases of ``tests/cases/flat/``: a renamed net (fails and names it), a
       capacitor from the second switch's D1 to IN (joins ``xboot2_d1`` and ``in``), one between the first
       switch's N2 and the stage node and one between the two switches' N1 (each between its two nets), the
       conservation check just past and just inside 1%, the net furthest off named in both orders, a written
       netlist with a capacitor deleted, and a garbled, missing or empty extraction.
