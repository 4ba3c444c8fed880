.. ============================================================================
.. design_review.rst    Review findings and the runs that close them
.. ============================================================================

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed before any circuit was designed, by reviewers who had only the
requirements and the plan. The table below lists each finding with its failing case,
its severity, the fix taken into the plan, and the run of ``signoff/rudek.toml`` that
shows it closed. A run marked pending has its row on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Run
   * - 1
     - The output chopper sat at the folding nodes only, so the mismatch of the PMOS
       current sources reached R unchopped: about 9 mV at F at 1 sigma, and a trimmed
       gain near 94 V/V.
     - blocker
     - A second inner chopper between the PMOS sources and their cascodes; the NMOS
       sinks sit inside the chopper at the cascode sources.
     - ``filter`` with mismatch samples: ``offset_uv``, the DC at F with zero input
       and the choppers running, input-referred, at most 15 uV (row ``review_offset``).
   * - 2
     - The flying capacitors' F-side plates were charged to the output common mode and
       dumped their parasitic into F each transfer, 2.6 % to 4.6 % of the step.
     - major
     - CMFB target VREF + 75 mV, so the plate meets F at its own level at the trip point;
       F-side plate parasitic at most 1 % of C2.
     - ``filter`` (``f_offset_mv``) and ``channel`` (``f_cal_mv``) at every corner;
       ``ota_dc`` (``sat_margin_mv``) for the lowest output in calibration.
   * - 3
     - The half unit was always on, so the search error was one-sided, up to one step.
     - major
     - The half unit has its own control, off in the search and on with DONE. DNL at
       most 0.25 LSB at the major carry.
     - ``trim_dac`` (``dnl_carry_lsb``, row ``review_dnl``); ``channel`` prints the code
       and gain.
   * - 4
     - The budget had no noise line; at 60 nV/rtHz the decisions near threshold are
       random.
     - major
     - A decision-noise line and a 40 nV/rtHz design target.
     - ``noise`` (``vn_white_nv``, row ``review_noise_floor``).
   * - 5
     - The filter time constant ignored the OTA's output resistance in series with the
       switched C2, giving a 2.2 kHz corner and 2.5 time constants per decision.
     - major
     - C3 sized from R·C1 + (R + 1/(2·f_chop·C2))·C3; windows of 48 cycles.
     - ``filter`` (``tau_us``, ``f_corner_khz``, row ``review_tau``) at every corner;
       ``decision``.
   * - 6
     - Each C2 transferred in the opposite half period, so F alternated by the offset
       every half period.
     - major
     - Four flying C2; the two half-period samples transfer together once a period.
     - ``channel`` (``f_ripple_mv``, row ``review_ripple``).
   * - 7
     - The CMFB loop had no common-mode capacitance; phase margin near 8 degrees.
     - major
     - 0.5 pF MIM from each output to VSS.
     - ``cmfb_loop`` at every corner (row ``cmfb_stability``).
   * - 8
     - A 64 us start-up wait was shorter than the reference's settling; F started from
       0 V and the MSB decision was wrong.
     - major
     - CAL rises at reset release; a 64-cycle (256 us) start-up wait.
     - ``channel``: supply ramped in 1 us, reset released at the end of the ramp, VREF
       rising through 1 kOhm and 100 nF.
   * - 9
     - A 20 ns dead time from kit delay cells needed about 1,200 transistors in the
       longest run.
     - major
     - Dead time 2 ns to 10 ns, made here by an rhigh resistor and a MIM capacitor.
     - ``clk_phases`` (rows ``review_dead_min``, ``review_dead_max``); CPU time of each
       bench in the datasheet.
   * - 10
     - The calibration sets the low-frequency gain, while the filter droops about 2 % at
       1 kHz.
     - major
     - The gain is defined and measured as the low-frequency gain; the droop is
       reported.
     - ``channel`` (``gain`` from a step); ``filter`` (``response_1k_pct``).
   * - 11
     - ERR at code 0 cannot tell a correct result at the end of the range from an
       untrimmable part.
     - minor
     - ERR means that the search ended at the end of the range.
     - The logic testbench checks ERR at both ends (pending as a sign-off row).

2. Cases from a second reading of the plan
------------------------------------------

Two more cases were raised from the plan and the specification without simulation.
Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - Result
     - Run
   * - 1
     - Switching the comparator on at the start of a conversion disturbs F, and no row
       makes a conversion on transistors.
     - Held, and larger than the case expects. In the power bench at ff_hot F moved by
       93 mV peak to peak during a conversion, 934 uV at the input: the tail of the
       comparator's PMOS pair follows RAMP, and each input device has about 0.65 pF of
       gate capacitance against the 1.4 pF of C3. Still open and listed; the fix is a
       smaller or buffered comparator input, or a settling time between EN and the ramp
       with RAMP held, and a conversion row on transistors.
     - ``power``: two conversions with EN and RAMP running, ``conversion_pp_uv``.
   * - 2
     - After a cold start the search runs with the OTA gates far below VREF, because
       VREF rises with a 100 us time constant while CAL opens the input chopper.
     - Held for the plan, handled in the injector: C_div returns to VREF, and the
       divider nodes are held at VREF while CAL is low, so the floating gates follow
       VREF as it settles.
     - ``channel``: VREF ramps from zero through 1 kOhm and 100 nF with the supply.

3. Findings on the first circuit
--------------------------------

The first whole circuit was reviewed from its netlists and benches and from short runs of
its benches at each corner. The table lists each finding with the run that covers it and
the state of that run. Figures are from the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and state
   * - 12
     - The channel, filter, decision, power and ripple transients stopped with
       "timestep too small" at a clock edge at tt and ss_cold, so their rows had no
       value. The trigger is the kit's gate-current model at switching storage cells
       and at least one other place.
     - blocker
     - The toggle flip-flop left ``rudek_clk``; the pair select lines come from the
       search logic, which is verilated for d_cosim. The benches model the supply as
       the MCU's core rail with its decoupling capacitor, and the block benches use
       Gear integration.
     - Counts in ``doc/failures.rst``, entry 12. In the whole run of commit da29889
       every channel run ran to its end at all three corners and samples (12 of 12),
       with the gain step 220 us after DONE and reltol 3e-4; ngspice stopped one of the
       twelve filter-deck runs, ``untrimmed`` at ss_cold sample 3, at 18.3 us. The filter
       deck at ss_cold with the merged circuit ran to its end at 6 of 6 host clock
       delays 1 ns apart (scratch runs, 418 to 507 CPU s). The stop stays on
       ``signoff/pending`` (``stops``).
   * - 13
     - One channel run cost about 40 CPU minutes, too much for twelve runs in CI on two
       cores.
     - major
     - Open after three attempts (``doc/failures.rst``, entry 14). The truncation
       tolerance, the iteration limit, abstol, vntol and the step limit left the
       iteration count within 2 %; reltol 3e-4 cut it by 16 % with the gain within
       0.01 %, so the channel uses it. The faster filter lets the run end at 1.74 ms.
     - Clean-clone run of commit 141d2e1 (schematic): channel runs of 1155 to 1665 CPU
       s, the whole run 440 CPU minutes, ``.ci/run`` 61 minutes on 8 cores (618 CPU
       minutes for the run of da29889 on a loaded machine). Listed as ``channel_cpu``.
   * - 14
     - The gate, switch and wiring capacitance make the injected step 1/95.7 of
       RAMP - VREF, so the search trims the gain to about 95.7 V/V.
     - blocker
     - Both capacitors of each side are identical 78.9 fF MIM units, four for C_inj
       and 393 for C_div. The gate, switch and wire load (208 fF at ss_cold to 256 fF
       at ff_hot) is three units at the middle of its range. It moves with the MOS
       corner against the MIM corner, so C_node is 31 pF, where that spread moves the
       ratio by 0.15 %.
     - ``review_injector_ratio`` (``inj_ratio``, code 16, nominal ``signoff sim`` runs
       of commit 6db7ef1, schematic): +0.009 % at tt, +0.134 % at ss_cold and -0.163 %
       at ff_hot against 0.3 %. Earlier runs of the same cell with the first
       comparator gave +0.016 to +0.040 %, +0.144 to +0.167 % and -0.154 to -0.132 %
       over three mismatch samples. The channel trims to 98.88, 98.88 and 97.62 V/V in
       the whole run of commit da29889.
   * - 15
     - The trim range is centred on tt; at ff_hot the search ended at codes 24 to 31.
     - major
     - Fixed in the schematic. At code 16 the ``trim_range`` terms show where gm·R
       goes: R over R_b holds within 0.1 % and the folding share stays at 0.871, but
       the reference doubles every current at ff_hot, so the pair's gm/Id falls from
       22.4 to 16.3 (gm·R_b 13.89 to 13.36) and the cascodes' output resistance falls
       faster than R (R parallel R_out over R 0.827 to 0.796). At ss_cold gm·R_b falls
       to 13.41 and the output share rises to 0.871. The DAC now has a 35-unit base
       and a unit of 161 nA at tt (was 64 units of 96 nA), so the tail runs from 0.69
       to 1.29 of its code-16 value, and code 16 stays within the OTA's 14 uA at tt.
       R_b is four unit segments and the NMOS mirror and sink have four times the
       area, which narrows the gain spread at code 16 at tt from about 2.4 % to
       1.7 % (one sigma, 13 and 30 samples). The target is
       the held gain of 101.3 V/V, because the channel reads 1.2 to 1.3 % below the
       held OTA (``untrimmed`` at code 16: 102.6 and 94.4 V/V at tt and ff_hot against
       103.9 and 95.5 V/V held).
     - ``review_trim_range`` (``trim_range``, 30 samples, schematic): the code that
       gives 100 V/V lies at 11.2 to 17.5 at tt, 8.0 to 14.3 at ss_cold and 20.3 to 28.1 at
       ff_hot.
   * - 16
     - The residual offset at F reads -16 to +66 uV input-referred at ff_hot against
       15 uV, and its row is judged at tt alone.
     - major
     - The unchopped term was the NMOS cascodes' gate-source mismatch, which the sinks'
       output conductance (about 3 uS) turned into a current that the chopper at the
       cascode sources could not swap: about 30 uV (one sigma) at the input. The chopper
       now sits at the cascode drains, with the cascodes and sinks inside it, and opens
       all four switches in the dead time. The bench also started from an operating
       point with the choppers still, so F had not settled in its offset window; it now
       starts the outputs at the CMFB target and reads the offset 200 us in. What is
       left is mostly the estimated plate loads of finding 18.
     - ``review_offset`` (``untrimmed``, three samples, whole run of commit fa03a03,
       schematic): -3.2 to 22.6 uV at tt, 12.8 to 20.3 uV at ss_cold and 24.3 to
       29.4 uV at ff_hot (two samples finished at the time of writing), against 15 uV; -10.7 to +92.6 uV in the whole run of
       commit da29889. Unmet and listed while the plate loads stand at 1.5 % of C2.
   * - 17
     - The comparator's first-stage mirror starves when RAMP passes F, and its input
       device loads F with about 2 pF of channel charge.
     - major
     - The pair is 96/2 um with cascodes and 800 kOhm rhigh loads on both sides, so
       neither device leaves saturation whatever RAMP does, and two more resistor-loaded
       stages and a mirror follow (about 1.6 uA at tt). While off, the tail sits on
       RAMP and every node has a DC path; a 28 fF MIM from F to the inverted enable takes
       back the charge that the input device puts on F up to a mid-scale trip. The
       comparator benches take F from a kit equivalent of the filter's output (1.4 pF and
       28 MOhm rhigh) in place of 100 kOhm. Open: the conversion error. A comparator
       within 2 uA needs at least 70 to 110 ns to resolve, which on the 5 mV/us ramp is
       0.35 to 0.55 mV at F before any offset or charge, against 0.5 mV.
     - ``review_comp_offset`` (``comp_offset``, 30 samples, ``signoff sim`` runs of
       commit aa91843, schematic): 0.774, 0.809 and 0.755 mV as three sigma at tt,
       ss_cold and ff_hot against 1 mV (2.2 mV before). ``review_comp_near``
       (``comp_delay``): met at every corner. ``review_conversion`` (``power``): 210,
       34 and 50 uV input-referred against 5 uV, of which the lag on the ramp is 17.6,
       24.3 and 11.8 uV; the tt run's operating point fell back to a transient one and
       F was still settling. Unmet after three recorded designs and listed.
   * - 18
     - The kit's schematic MIM capacitor has no plate parasitics, so finding 2 cannot
       show before layout.
     - major
     - A kit parasitic of 1.5 % of C2 (3.75 fF) from each F-side plate of the flying
       capacitors to VSS in ``rudek_scf`` until extraction. Open: the loads carry the
       outputs' common mode, about 82 mV above VREF, into F at every transfer, and no
       passive change inside the filter removes that charge; a common mode nearer VREF
       or a plate load under 1 % of C2 in the layout would.
     - ``review_plate_parasitics`` (``filter``, ``f_offset_mv``, whole run of commit
       da29889, schematic): 1.77 mV at tt, 1.46 mV at ss_cold and 2.13 mV at ff_hot
       against 1.5 mV, unmet and listed; 0.20 mV at tt without the loads (scratch run).
   * - 19
     - C3 returns to VSS while VREF still rises at the first decision.
     - minor
     - C3 returns to VREF.
     - ``review_c3_to_vref`` (``channel``, ``f_lag_mv``, nominal ``signoff sim`` run at
       tt of commit 1548c8e, schematic): F - VREF over the clock cycle before the first
       decision lies 0.040 mV from its mean over the window's last eight cycles
       (about 1 mV with C3 on VSS). Scratch runs of the filter deck at tt with VREF
       rising 33 uV/us: -0.06 mV with C3 on VREF against -0.34 mV on VSS.
   * - 20
     - The saturation-margin row covers the OTA at code 16 only.
     - major
     - Fixed in the schematic. ``ota_dc`` takes both margins at codes 0, 16 and 31.
       The reference, DAC diode, base, bits, half unit, cascode and its bias, the
       NMOS sinks and the iota and comparator bias sources have their own row. The
       base stood 2 mV inside triode at code 31 at ss_cold, so the cascode's bias
       diode is twice as long and puts the DAC drains 60 mV lower.
     - ``review_bias_margin`` (``ota_dc``, schematic): 101, 50 and 56 mV at tt,
       ss_cold and ff_hot. ``review_sat_margin``: 16.8, 20.2 and 1.8 mV, the least at
       ff_hot from the NMOS cascode at code 0.
   * - 21
     - The injector, reference mirror, half unit, sinks, CMFB devices and load
       resistors are not built from matching units.
     - major
     - Unit devices: MREF2 in eight 10/4 fingers against MREF1's two, the half unit as
       two 1/8 bit units in series, the folding sinks, CMFB sinks and CMFB diodes in
       1.5/3 units, and the loads as 0.5/24.143 rhigh segments (R1 and R2 21 each, R6
       and R7 16 each, R4 42). R_b went from 40 to 46.7 um, because the exact ratio of
       four raised the reference by 17 % (``doc/failures.rst``, entry 39).
     - LVS of the drawn OTA, trim DAC and injector against these schematics in their own
       configurations; ``trim_range`` and ``ota_dc`` at every corner.
   * - 22
     - The filter time constant exceeds 34.9 us, so a 48-cycle window holds fewer than
       5.5 time constants.
     - major
     - C2 from 125 fF to 250 fF and C3 from 1.4 pF to 0.8 pF; C1 unchanged. The
       corner rises to 6.1 kHz at ss_cold, 8.3 kHz at tt and 10.8 kHz at ff_hot
       (3.9 kHz and 4.5 kHz at ss_cold and tt before).
     - ``review_tau`` (``filter``): 22.3 us at tt, 30.3 us at ss_cold and 18.3 us at
       ff_hot (nominal ``signoff sim`` runs, schematic), met; 42.3 us, 50.3 us and
       38.3 us before.
   * - 23
     - The input pair's gate current moves the floating gates during CAL, about
       74 mV/ms in common mode at ff_hot.
     - major
     - Shown small: the 31 pF divider of finding 14 holds the gates, and the tail
       sources sit behind the trim cascode, so a drift of a few millivolts leaves their
       headroom unchanged. No gate reset is added.
     - ``gate_drift`` (code 31, clock held, gates floating on the injector for a full
       search; rows ``review_gate_drift`` and ``review_gate_drift_mv``, whole run of
       commit da29889, schematic): the gate common mode moves -3.2 mV at tt (a run
       whose operating point fell back to a transient one), +0.21 mV at ss_cold and
       +2.19 mV at ff_hot over 1.26 ms; the least margin of the tail sources and
       cascode is 101.0, 50.2 and 89.8 mV at the end of the search, within 2.2 mV of
       its start. The channel's own figure from CAL to DONE is 0.38, -0.06 and
       2.58 mV. At 1e12 Ohm the simulator's capacitor shunts had drawn 120 pA from
       each gate, so they are now 1e15 Ohm (``doc/failures.rst``, entries 15 and 17).

4. Findings on the clock-block change
-------------------------------------

Taking the toggle flip-flop out of ``rudek_clk`` changed the architecture, and the change
was reviewed again by reading it against the requirements and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and state
   * - 24
     - A select line launched by the edge that opens its own phase can arrive inside
       the dead time and let the wrong capacitor take part of a sample.
     - major
     - ``sel2`` toggles on the rising edge of fclk as ck2 ends; ``sel1`` copies it on
       the falling edge as ck1 ends.
     - ``clk_phases`` (rows ``review_sel_after`` and ``review_sel_before``): met at every
       corner in the whole runs of commits 77dce01 and da29889, the select edge 1.18 ns
       to 1.20 ns after its phase ends and 2.00 us before it starts again
       (schematic, with the logic's own flops co-simulated).
   * - 25
     - A select line toggled on the falling edge stays unknown in Icarus, because RST_N
       low from the start gives no reset event.
     - major
     - Both select flops are reset; the falling-edge flop copies the one that the
       reset sets, so its first clocked value is known.
     - The logic testbench (reset state of both lines, no unknown output, toggle and
       copy at every edge): failures = 0. ``channel``: both lines come from the logic, and
       the search ran to DONE in 1.26 ms in all twelve channel runs of the whole run of
       commit da29889.
   * - 26
     - The runs that showed the transients finishing moved the select lines in the
       middle of a phase, not within a nanosecond of the clock edges as the logic does.
     - major
     - Counts repeated with the select lines from the logic's own flops.
     - ``doc/failures.rst``, entry 12: the select edges come from the logic's flops in
       the channel and in ``clk_phases``, and 20 ns after the clock edges in the block
       benches. In the whole run of commit da29889 12 of 12 channel runs and 11 of 12
       filter-deck runs ran to their end; the filter deck at ss_cold ran to its end at
       6 of 6 host clock delays 1 ns apart (scratch runs of the same netlists).
   * - 27
     - A VSS bounce when the transfer switches open shifts F, because C3 returns F to
       VSS while VREF is referred to the host's ground.
     - major
     - C3 to VREF (finding 19); the filter and decision decks on a 1 Ohm rail
       (``filter_rail``, ``decision_rail``).
     - ``review_rail_bounce`` (``filter_rail``, whole run of commit da29889): 1.46 mV at
       ss_cold and 2.15 mV at ff_hot, with VSS bouncing 0.30 mV and 0.79 mV peak to
       peak, within 15 uV of the core rail's figures; unmet by the plate loads of
       finding 18 and listed. In scratch runs of the same deck the 1 Ohm rail moved
       F - VREF by +13 uV at ff_hot, against -55 uV with C3 on VSS, and with C3 on VSS
       the ss_cold run stopped at 10.3 us at two clock delays.
       ``review_rail_bounce_decision`` (``decision_rail``, nominal ``signoff sim`` runs
       of commit 71ad643): 75.62 us at ff_hot, as on the core rail, with F at the window
       ends within 20 uV of the core rail's; at ss_cold ngspice stopped the run in three
       of three clock delays ("timestep too small"), listed.

5. Findings on the corners and mismatch work
--------------------------------------------

The channel closed over three corners on the schematic was read again against the
requirements and the plan, with short runs at the crossings and at both ends of the
supply. The findings continue the numbering above.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and state
   * - 28
     - Hot at 1.08 V the constant-gm bias doubles every current while the supply is
       lowest, and the OTA sinks and cascodes, the trim sources and the tail sat up to
       57, 109 and 111 mV inside triode; over 30 samples the code for 100 V/V reached
       30.8.
     - major
     - ff_hot moved to 1.08 V. The DAC's shared cascode is gone, the NMOS sink family
       runs at twice the density, and the common mode moves far less with the code.
     - Whole run of commit c74b0f4 at the new ff_hot (schematic): ``main`` 98.60 V/V,
       ``gain`` samples 97.46 to 98.74, ``psr``, ``noise``, ``decision``,
       ``cmfb_stability`` and ``bias_startup`` met; ``review_sat_margin`` 13.0, 16.8 and
       4.6 mV, ``review_bias_margin`` 88.3, 47.0 and 62.3 mV, ``review_trim_range``
       5.5 to 28.3 over 90 samples, all met at every corner. At ff, 85 C and 1.32 V
       (``make crossings``) the OTA margin is -1.2 mV, listed.
   * - 29
     - The held gain at code 16 moved 6 % at tt and 8 % at ss, -20 C over the supply
       range, because the reference current followed the supply and the common-mode
       target was a VDD divider, so a trim taken at one supply was off at the other.
     - major
     - Cascoded reference, output mirror and bias outputs; the CMFB compares an rhigh
       divider of the centre tap with VREF itself.
     - ``review_gain_supply`` (``gain_supply``, two copies on 1.08 V and 1.32 V rails in
       one deck): +1.14, +1.67 and +0.89 % at tt, ss_cold and ff_hot against 2 %, met
       (whole run of commit c74b0f4).
   * - 30
     - DONE rose on the edge that ended CAL, while F still sat 150 mV above its
       recording level.
     - major
     - A settling state of 56 cycles before DONE; windows of 44 cycles, both sized for
       a filter time constant of 32 us.
     - The logic testbench checks the settling state (failures = 0). ``review_f_done``
       (``channel``): 0.004, 0.036 and 0.006 mV against 0.5 mV, met; DONE at 1.404 ms,
       within the specification's 1.5 ms and over the plan's 1.3 ms, because a shorter
       start-up wait lets VREF's rise bias the first decision (``doc/failures.rst``,
       entry 27). ``review_tau`` read 35.0 us at ss_cold against 32.0 us with C3 at
       0.8 pF; with 0.70 pF 27.0, 31.0 and 19.0 us, met (whole run of commit c74b0f4,
       ``doc/failures.rst``, entry 34).
   * - 31
     - The trimmed gain sat low at every corner, 97.2 to 99.2 V/V, never above 100.
     - major
     - Each term measured (datasheet, section 4.5). The plate loads' slope dominates;
       its fix (a common-mode target at VREF, or plate loads under 0.2 % of C2 in the
       layout) is not in this landing.
     - ``review_gain_centre`` (nominal ``channel``): 98.59, 98.63 and 98.60 V/V against
       98 to 102 V/V, met (whole run of commit c74b0f4); the systematic terms stay
       listed (``gain_centre_terms``).
   * - 32
     - RAMP followed the chip's VREF pin in the benches, which the common-mode divider
       lifted by 0.5 mV, and which hid F's lag at the first decision.
     - minor
     - Every bench drives RAMP from the host's own reference source, ahead of its
       1 kOhm. The common-mode target no longer draws current from the pin.
     - ``review_c3_to_vref`` (``channel``): F lags -0.73, -0.78 and -0.62 mV at the first
       decision against RAMP from the host's source (whole run of commit c74b0f4).
       ``review_conversion``: 37.2, 34.5 and 61.1 uV, listed with its best figure.
   * - 33
     - The operating point failed at tt in the decision, power and gate drift benches
       and fell back to a transient one, which starts VREF low.
     - major
     - The idle flying plates, which have no DC path, start at the common mode; every
       transient bench stops with a message when VREF or F starts wrong.
     - Every operating point of the whole run of commit c74b0f4 converged. ``decision``
       at tt 93.0 us and ``power`` 21.3 uW, against 205.7 us and 21.9 uW from the runs
       that fell back (``doc/failures.rst``, entry 26).
   * - 34
     - A channel run costs 19 to 41 CPU minutes and a whole run 440 to 628, 61 to 98
       minutes on 8 cores.
     - major
     - Decision windows of the decision bench from 300 us to 240 us; the channel's gain
       step follows DONE once the settled level is read.
     - The whole run of commit c74b0f4 took 62 minutes on 8 cores and 476 CPU minutes of
       reported analysis (datasheet, section 4.7). A channel run still costs 20 to 24 CPU
       minutes, listed (``channel_cpu``).
   * - 35
     - The datasheet told the host to capture the falling edge of OUT, which rises when
       RAMP crosses F.
     - minor
     - Conversion section corrected.
     - Datasheet, section 3.3, against the power bench's trip edge (OUT rises).
   * - 36
     - The injector holds 794 unit capacitors, about 41,000 um2 of plate, because the
       input pair's gate load moves with the MOS corner.
     - minor
     - Area reported per drawn cell; a smaller input pair is later work.
     - Datasheet, section 5.1: the injector is 119,084 um2 of the 174,084 um2 drawn.
   * - 37
     - README and datasheet gave commit c74b0f4's schematic tables as today's (centring
       fails at ff_hot with the drawn cells), and omitted a trim's temperature hold, F's
       moves after DONE and the ripple's phase.
     - minor
     - Stated where each is read.
     - Documents only.
