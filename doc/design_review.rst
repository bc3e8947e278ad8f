Design review
=============

This table follows each finding of the design review of the architecture, and each case of the second review
of the plan, to the fix in the design and to the test or sign-off run that covers it. A row whose part is not
built yet names the rule that the part must meet and the row of ``signoff/pending`` that holds it open.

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
       falls (BOOT about 0.11 V, N1 about 0.04 V at that moment, in the V1 test). The prediction keeps the
       charge of both nodes at that moment (row 10). Cboost is 8 to 12 times Cppw plus Cload after that allowance.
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
     - the fault ``cboost_halved`` against ``spec:boot_low``.
   * - 4
     - A thin-oxide MN1 planted in the SPICE template never reaches the extracted netlist.
     - medium
     - Every model and size is written once, in ``design/hipnel_nls.toml``, and the netlist writer and the
       layout writer both read it.
     - the fault ``mn1_thin_oxide`` against ``spec:stress_1v8`` comes with the stress bench of
       ``hipnel_nls`` (``build:fault:mn1_thin_oxide``).
   * - 5
     - The standby bench passes a shifter without MN6.
     - high
     - Not built yet. The standby bench must push OUT to +0.5 V through a switch that opens at a known time,
       after VNN has settled and again after the IN toggle.
     - the standby bench and the fault ``mn6_removed``, with ``hipnel_nls`` (``build:cell:hipnel_nls``).
   * - 6
     - A stage node floats in standby and OUT follows VNN when the pump restarts.
     - high
     - Each stage node has a long-channel keeper to VNN (0.42/8 um), gated by the other stage node, so the
       node whose pull-up is off is pulled to VNN in standby too. The keeper fights the pull-up while the
       stage flips, so the pull-up's width counts it (row 15). The standby bench that ramps VNN back is not
       built yet.
     - ``restart_in_low`` and ``restart_in_high``, with the standby bench (``build:cell:hipnel_nls`` and the
       pending rows of both).
   * - 7
     - BOOT decays during a long hold, and the next edge forward-biases the N1 p-well.
     - medium
     - The weak pull-up of the third inverter slows N2's rise, so MN2 holds N1 at VSS while N2 rises. With
       N1 and BOOT started at VSS (fully leaked) or at -0.6 V, N1 peaks at 0.007 to 0.019 V at the three
       corners.
     - ``tests/test_switch_cases.py::test_edge_after_a_long_hold_keeps_the_island_out_of_forward_bias``;
       ``junction_forward`` comes with the stress bench of ``hipnel_nls``.
   * - 8
     - The locked pending list had no rows for the switch's own layout.
     - medium
     - The locked list allows drc, lvs, pex and lef rows for ``hipnel_bootsw``. None is needed now.
     - ``signoff run signoff/hipnel.toml`` (check ``lock``) in CI.
   * - 9
     - The fault step overruns the CI budget.
     - medium
     - Each fault's build remakes only what it touches (``make netlists layout`` for ``cboost_halved``,
       ``make netlists`` for ``pullup_quarter_width``, whose cell has no layout yet), no fault is aimed at
       the 40-sample row, and ``.ci/run`` prints each step's time.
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
     - The operating point with IN high cannot stand for the leaked level: N1 is then held only by
       picoampere leakage, and ngspice put it at 0.20 V or at 0.48 V for two netlists that differ only by
       0 V sense sources.
     - low
     - Leaked levels are set as initial conditions, as the second review's case S3 asks.
     - ``tests/test_switch_cases.py``.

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
     - not built yet
     - The stage must reset without boost. The restart figures must include a power-up from all nodes at
       0 V without an IN edge, and a restart with BOOT at its leaked level.
     - ``tests/test_switch_cases.py::test_power_up_with_in_high_leaves_boot_unboosted`` shows the switch's
       part (BOOT at +0.04 V); ``build:cell:hipnel_nls:power_up_without_boost``.
   * - S2
     - In standby with IN high, MN5 ties OUT to VNN, which nothing drives once the pump stops, and leakage
       lifts both.
     - not built yet
     - OUT must be driven to VSS in standby with IN high (a standby path for OUT, or a VNN-to-VSS clamp),
       and the standby bench must model the stopped pump by its capacitance and leakage, not an ideal
       0 V source.
     - ``build:cell:hipnel_nls:standby_in_high_undriven_vnn``.
   * - S3
     - A 100 us hold is too short to leak N1 and BOOT to their DC levels, so the stress bench cannot show
       the forward bias after a long hold, and the extracted netlist lacks the junction's leakage.
     - switch handled, bench not built yet
     - The stress bench must start each edge from N1 and BOOT at their leaked DC levels, at every corner.
     - ``tests/test_switch_cases.py`` starts the switch's falling edge with N1 and BOOT at VSS and at
       -0.6 V, set as initial conditions, with the kit junction;
       ``build:cell:hipnel_nls:long_hold_from_leaked_levels``.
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
     - The plan sets the pull-down drive at |VNN| minus the threshold of MN3 or MN4 with its body at VNN
       (about 1.25 V at tt). MN4 holds the cross-coupled gate far lower in its subthreshold region, at
       -0.62 V at tt, -0.85 V at ss_cold and -0.54 V at ff_hot, so the pull-down sees about 2.7 V, as much
       as the boosted pull-up.
     - medium
     - The sizing reads that level from an operating point of MN4 loaded by the off pull-down, at each
       corner, and takes the pull-down's current there (``design/bootstrap_report.txt``).
     - ``tests/test_sizing.py`` (the level against the shifter's own operating point, within 0.1 V).
   * - 14
     - MN5 and MP3 share their gate, so both conduct while stage1 ramps through about 1.7 V of its 4.8 V
       swing. With MN5 at 2 um and MP3 at 4 um this took 6.1 to 6.3 pJ a cycle on the schematic, against
       the design target of 6 pJ.
     - low
     - MN5 at 1 um and MP3 at 2 um still move OUT within 2.8 ns and bring the cycle to 5.3 to 5.5 pJ. The
       refinement takes both sizes among its variables.
     - ``energy_cycle`` and the delay rows on the schematic.
   * - 15
     - The pull-up must overcome the pull-down and the keeper of its own stage node together.
     - medium
     - The pull-up's width gives twice their current at the worst corner, with BOOT at the target V1
       (3.3 um against a 0.5/0.5 um pull-down). At a quarter of that width the stage still flips at tt and
       ff_hot, in 4.5 and 3.5 ns, but not at ss_cold.
     - the fault ``pullup_quarter_width`` against ``spec:delay_to_vnn``.
   * - 16
     - At VDD 1.0 V the shifter switches within 10 ns only at ff_hot. At tt its delays are 30 and 35 ns, and
       at ss_cold OUT settles too late, because the switch's delay chain is slow there (second review, L2).
     - low
     - Not fixed here. The 1.0 V row is a stretch row, and the refinement takes the chain's sizes among its
       variables.
     - the stretch row ``vdd_1v0_switching``, printed.
