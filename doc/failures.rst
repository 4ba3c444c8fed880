.. ============================================================================
.. failures.rst    Design failures met and their fixes
.. ============================================================================

Design failures
===============

Each entry gives the failure as it was seen, its cause and the fix.

1. Leaf netlists came out without a subcircuit
----------------------------------------------
xschem wrote ``**.subckt`` (commented) for some cells. The machine's environment sets
``PDK`` to another kit, and the kit's xschemrc then stopped before the project's own settings
were read. The project xschemrc now sets ``top_is_subckt`` and ``PDK`` before it sources
the kit's file, the Makefile sets ``PDK`` itself, and the netlist rule fails when the
``.subckt`` line is missing.

2. Operating point of the whole core did not converge
-----------------------------------------------------
Every node came out as NaN. Idle flying-capacitor plates behind open switches have no
DC path. The configuration sets ``rshunt=1e12`` for every simulation, which adds 1 pA
per volt, far below the leakage of the switches themselves.

3. Filter transient stopped with "timestep too small" at the first clock edge
-----------------------------------------------------------------------------
The injector gated its RAMP switch with a series pair (cal, then the chopper phase).
The node between the two switches floated with under 1 fF whenever either was open.
The RAMP switch is now one NMOS driven by a kit AND of the phase and cal.

4. Whole-channel transient far over its CPU budget
--------------------------------------------------
The first clock-phase cell made its 2 ns to 10 ns dead time from a chain of eight kit
delay cells (64 transistors, 32 sequential stages per edge). The channel transient spent
most of its points on those stages, near 1 s of CPU per microsecond of simulated time.
The dead time now comes from one rhigh resistor and a MIM capacitor ahead of an
inverter, which also removes 60 transistors from every evaluation.

5. Transients stopped with "timestep too small" at clock edges
--------------------------------------------------------------
With Gear integration at ``reltol=1e-3`` and the default charge tolerance, runs stopped
a few nanoseconds into a clock edge, at a different edge each time a block changed.
The default ``chgtol`` of 10 fC is larger than the charge on most nodes of this process.
The long benches run the trapezoidal method with ``reltol=5e-4`` and
``chgtol=1e-16``.

6. ngspice wrote a file named ``0.6)``
--------------------------------------
A ``>`` comparison inside a ``.control`` block is taken as output redirection. The
benches compare with ``gt`` and ``lt``.

7. OTA NMOS cascodes out of saturation at ff_hot
------------------------------------------------
With the outputs at CM -+ 75 mV, the NMOS cascodes sat 63 mV below saturation at
ff_hot. The constant-gm reference doubles every bias current there, and the cascode bias,
a plain diode from iota, left no room for the larger sink Vdsat. The CM reference, a
current into rhigh, also rose to VREF + 104 mV. The sinks and cascodes are now wider, the
cascode bias is a wide-swing replica stack (diode over a triode foot), and the CM reference
is a divider from VDD to VREF that does not follow the bias current. The least margin is
+18 mV at every corner (ota_dc bench).

8. Long transients stop at clock edges
--------------------------------------
The whole-core transients stop with "timestep too small" one to ten nanoseconds into a
clock edge, at a different edge whenever anything in the netlist changes. The reported
node (vdd, vss, vref, elp) is not the cause: the run fails the same way with vdd held
through 1e-12 Ohm. In the quiet half periods the trapezoidal steps grow to 100 ns while
femtofarad logic nodes ring from step to step without the error control seeing it, and
once a toggle flip-flop landed on its other state in one accepted step. Gear, smaller
steps, tighter charge tolerance, KLU, larger iteration limits, plain resistors and
capacitors in place of the kit's, supply decoupling and pad capacitance were each tried
and none is robust; the trapezoidal method at reltol 1e-4 with trtol 1 fails least often
and is what the benches use. Rows whose bench still stops are on the pending list with
this reason.

9. Channel transient stopped exactly at clock edges
---------------------------------------------------
Some channel runs stopped with "timestep too small; cause unrecorded" at exactly 9 us,
145 us or 205 us, the start of a clock edge. The bench's clock edges fell on whole
microseconds, where the d_cosim link to Icarus also places its breakpoints, and ngspice
could not resolve the two. The channel bench now starts its clock at 1.0003 us.

10. Search logic never left reset in the channel bench
------------------------------------------------------
At ff_hot the channel ran to its end with every trim bit and DONE at 0. RST_N was low
from time zero and rose at 1 us, before the first clock edge, so Icarus never saw an
event that applies the asynchronous reset and the state stayed unknown. Silicon resets
on the level; the simulation needs an event. The bench clock now starts at 0.8 us, so
one rising edge meets RST_N low after the supply is up.

11. Trimmed gain read low at ff_hot
-----------------------------------
The first channel runs to reach their end (ff_hot, nominal and three samples) gave 92.6
to 96.0 V/V. F falls by 150 mV when CAL ends, and the step came 170 us after DONE, so
F was still settling, 1.5 to 5.3 mV high, in the window before the step. The step now
comes 340 us after DONE (nine time constants), and the run is 1.93 ms long.

12. Long transients stopped at clock edges after the flip-flop left the clock cell
----------------------------------------------------------------------------------
The toggle flip-flop in ``rudek_clk`` was the first trigger of the stops of entries 8 and
9: with it, ngspice stopped the long transients at tt and ss_cold whenever the kit's
gate-current model was on. The flip-flop moved into the search logic as the two pair
select lines, and the benches now model the supply as the MCU's core rail (regulator,
100 nF beside it, 0.1 Ohm leads). With the select lines from the logic's flops, co-simulated
in Icarus, the filter bench then ran to its end at tt at 10 of 10 clock delays (trtol 1
and 7), and the channel ran to its end at tt and ff_hot (95.97 and 96.07 V/V), while at
ss_cold the filter stopped at 2 of 7 clock delays and the channel at 204.8 us.

The stops that remained all came at the first point of a rising clock edge, with
"timestep too small; cause unrecorded", and moved neither with the truncation tolerance
(trtol 1 and 7 stopped the channel at the same 204.8 us at ss_cold) nor with the
co-simulation's output delay (0.2 ns and 5 ns stopped the filter at the same edges). With
the select lines driven from bench sources through the same kit buffers, the two filter
decks that had stopped ran to their end. The select lines were the only outputs of the
co-simulated logic that moved every period, so the trigger was ngspice's Icarus link
(ivlng) of d_cosim. That link also hung at the start of 3 of 16 runs started together,
with its two threads waiting on each other, and never in 8 runs started one after the
other. The logic is now verilated for d_cosim with ngspice's own vlnggen script: 16 of
16 runs started together finished, and the two filter decks that had stopped ran to their
end, as did three more clock delays.

The channel at ss_cold still stopped at the same 204.8 us with Verilator, and with the
kit's gate-current model switched off in a scratch copy of the model card. A filter deck
that stopped at 298.3 us stopped there again with 20 mOhm of series resistance in the
bench's 100 nF capacitors. With Gear integration the channel passed that
edge and stopped at 652.8 us, and with the host clock 10 ps later it passed it with the
trapezoidal method too. The stops left at ss_cold are therefore numerical accidents at
single clock edges, not one node of the circuit. The block benches (filter, decision,
power, ripple) take their select lines from host sources through kit buffers, 20 ns after
each clock edge, as they take the trim code, because the co-simulated lines added 20 % to
40 % more time points. With the trapezoidal method they still stopped at ss_cold (the
filter at 298.3 us, the decision bench at 506.3 us). With Gear integration the filter ran
to its end at 8 of 8 clock delays at ss_cold, so the block benches use it. The channel
keeps the trapezoidal method, under which it ran to its end at tt and ff_hot in every run
(3 of 3 at tt, 2 of 2 at ff_hot), and its rows at ss_cold stay on ``signoff/pending``.

13. Filter figures lost to repeated time points
-----------------------------------------------
Two filter runs gave no figures: ngspice writes two points at the same time at a
breakpoint, and the time constant's slope divided by a zero time step. The table reader
now keeps the later of repeated points.

14. Channel run over its CPU budget
-----------------------------------
A channel run cost 2037 CPU s at tt for 1.93 ms, against 600 s. Device evaluation takes
90 % of it, and 420 of the 480 accepted time points of each 4 us period fall in the first
20 ns after the two clock edges, in two groups: the edge through the first cells
(2 to 5 ns) and the RC-delayed phase (7 to 9 ns). On a 120 us cut of the channel deck the
iteration count did not move with trtol 1, 7 or 50, with itl4 30 or 100, with abstol
1e-10 or vntol 10 uV (all within 2 %), nor with a 300 ns step limit (1 %); reltol 3e-4 cut
it by 16 %. On the whole deck at tt, reltol 3e-4 took 902 k iterations and 1702 s against
1080 k and 2059 s at 1e-4, with the same code and a gain of 95.984 against 95.975 V/V, so
the channel runs at 3e-4. The filter now settles in 30 us at ss_cold (entry 16), so the
gain step comes 220 us after DONE and the run ends at 1.74 ms. A run is still well over
10 CPU minutes, and the budget row stays open.

15. Floating gates pulled by the simulator's capacitor shunts
-------------------------------------------------------------
The first gate drift runs with the unit-cell injector read about -3 mV over a search at
every corner, cold or hot, so the cause was not the gate current. Each kit MIM capacitor
has an inner node behind 55 mOhm, and the 1e12 Ohm shunt that the benches put on every
node drew 0.3 pA from each of the 393 units on a gate, about 120 pA. The shunt is now
1e15 Ohm, and the drift reads +2.0 mV at ff_hot, the sign of the gate current.

16. Filter time constant over the decision window
-------------------------------------------------
The filter time constant was 42.3 us at tt and 50.3 us at ss_cold against 34.9 us,
because the OTA's 2.9 MOhm output resistance sits in series with the switched C2. C2 went
from 125 fF to 250 fF and C3 from 1.4 pF to 0.8 pF, returned to VREF: 22.3 us at tt and
30.3 us at ss_cold. The corner rose to 8.3 kHz at tt. With the estimated plate loads of
1.5 % of C2 on the F-side plates, F - VREF reads 1.57 mV at tt and 1.92 mV at ff_hot
with zero input, over its 1.5 mV limit: those loads carry the outputs' common mode, 82 mV
above VREF, into F at every transfer. The layout must hold that load under 1 % of C2.
The old step-response script took a sampled derivative of F, which moves in steps, and
read the corner and the 1 kHz response high; it now integrates each linear piece.

17. Operating points that fell back to a transient one
------------------------------------------------------
In the whole run of commit da29889 the operating point failed in seven runs (gmin and
source stepping both failed, with rhigh voltage warnings) and ngspice fell back to a
transient one. That ramps the sources and leaves VREF, behind its 100 nF, low at the
start, so the injector bench read VREF at 0.21 V and quit. The same decks converge with
the capacitor shunts at 1e12 Ohm, which entry 15 had raised to 1e15 Ohm. The injector
bench now runs at 1e12 Ohm, where its ratio does not see the shunts: +0.009 %, +0.134 %
and -0.163 % at tt, ss_cold and ff_hot. The other runs stay open on the pending list.

18. Comparator kicked F at its trip
-----------------------------------
The first comparator's mirror starved when RAMP passed F, its F-side device fell into
deep triode, and F moved 78 to 93 mV. F now drives the diode-loaded side of a 64/2 um
pair, so that device always carries at least half the tail current: F moves 0.21 to
0.51 mV. The conversion error is still 82 to 242 uV at the input against 5 uV, mostly F
moving at each enable edge, and the offset 2.2 mV as three sigma against 1 mV; both are
open.

19. Bias devices out of saturation hot at the lowest supply
-----------------------------------------------------------
``make crossings`` ran the block benches at 85 C and 1.08 V, which the three corners do
not cover. The constant-gm reference raises every current with temperature, and with the
supply at its lowest the OTA sinks and cascodes, the trim sources and the tail leave
saturation by up to 57 mV, 109 mV and 111 mV at ff. The three corners pass. The fix
needs a reference current that rises less with temperature or more headroom in the bias
stacks; it is open.

20. Injected step 4 % small
---------------------------
The search trimmed the gain to about 96 V/V at every corner, because the gate, switch and
wire load on each divider node (208 fF at ss_cold to 256 fF at ff_hot) made the step at
the gates 1/95.7 of RAMP - VREF. That load follows the MOS corner while the MIM units
follow the capacitor corner, so only a large node keeps the ratio within 0.3 %: each
side is now 4 + 393 identical 78.9 fF units, 31 pF, with the load counted as three
units. The ratio error reads +0.009, +0.134 and -0.163 % at tt, ss_cold and ff_hot
(``inj_ratio``, clean-clone run of commit 141d2e1, schematic).

21. Trim range ran out at ff_hot
--------------------------------
At ff_hot the gain at code 16 was 92.4 V/V and the search ended at codes 24 to 31. The
reference doubles every current there, so the pair's gm/Id falls and the cascodes'
output resistance falls faster than R. The DAC unit and base were re-sized so that the
tail runs from 0.69 to 1.29 of its code-16 value: the code for 100 V/V now lies at 8.0 to
28.1 over 30 samples at each corner (``trim_range``, clean-clone run of commit 141d2e1,
schematic).

22. Comparator conversion error out of reach within its current
---------------------------------------------------------------
The captured code's error against the static F stayed far above 5 uV at the input
through three designs: 82 to 242 uV with the 64/2 um pair, 122 to 140 uV with three
uncompensated gain stages (scratch runs), and 34 to 210 uV with the present cascoded
pair and its 28 fF compensating capacitor (``power``, ``signoff sim`` runs of commit
aa91843, schematic; the tt run started from a transient operating point). Matching to
1 mV (3 sigma) needs at least 150 um2 per input device, about 100 fF per side; at a tail
of 0.5 to 1 uA the first stage then takes 29 to 57 ns and the gain that follows at least
40 ns more. The lag on a 5 mV/us ramp is therefore 0.35 to 0.55 mV at F before any
offset or charge, against 0.5 mV. The row stays listed with its best figure.

23. Decision on a 1 Ohm rail stops at ss_cold
---------------------------------------------
``decision_rail`` (the decision deck with 1 Ohm in each supply lead) stopped at ss_cold
with "timestep too small" in three of three runs: at 290.3 us as committed, at 622.3 us
and at 6.3 us with the host clock 1 and 2 ns later (commit 71ad643, schematic, Gear).
At ff_hot it finished in 75.62 us, the same as on the core rail. The softer rail is the
case that the kit's gate-current model handles worst (tool notes, section 2a); the row
is listed.

24. Trim-range operating point through the carry
------------------------------------------------
``trim_range`` at ff_hot sample 17 fell back to a transient operating point. No node
floats: the first sweep's operating point at the carry from 13 to 14 needed source
stepping, which stalled at 53.57 % of the sources, where the scaled code voltage crossed
a step of the bench's code decoder. The decoder is gone; each code is now its own
operating point from bit sources at supply levels. All 60 samples at ss_cold and ff_hot
converge, with code_100 unchanged to 1e-4, at 55 % more CPU per run (commit 114aaff).

25. Residual offset from the NMOS cascodes
------------------------------------------
The residual offset at F read -10.7 to +92.6 uV at the input over the samples. Two
things made it. The untrimmed bench solved its operating point with the choppers still,
so the outputs started at the whole offset times the gain and F had not settled by its
100 us window: ss_cold sample 1 read 7.1 mV at F there and 5.34 mV from 200 us on
(scratch run of the same deck). Of the settled figure, 4.24 mV came from the OTA's own
averaged output: the NMOS cascodes' gate-source mismatch, seen through the sinks'
output conductance of about 3 uS, outside the chopper at the cascode sources. The
chopper now sits at the cascode drains and the bench starts at the chopped steady state:
-3.2 to 29.4 uV over the samples, most of it the plate loads of entry 16 (whole run of
commit fa03a03, schematic).

26. Operating point at tt fell back to a transient one
------------------------------------------------------
The decision and power benches at tt lost their operating point (gmin and source
stepping both ended on a NaN iterate) and ngspice fell back to a transient one, which
left VREF at 0.144 V and 0.170 V behind its 100 nF. The idle flying pair's plates sit
between two open switches with no DC path, and with F held at 0.3 V the solver could not
place them. A shunt of 1e14 Ohm, itl1 of 500 and 1000, 100 gmin and source steps and
``.nodeset`` in place of ``.ic`` all fell back the same way; 1e12 Ohm converged but pulls
the floating gates (entry 15). The transient benches now start those plates at the
outputs' common mode, as if the pair had just sampled, and every one of them stops with
a message when VREF or F is not where it starts. Decision and power at tt then read
100.4 us and 37.5 uV against 205.7 us and 191 uV from the fallen-back runs (``signoff
sim`` runs of commit 6dd9206, schematic). The injector bench no longer needs its own
shunt setting.

27. First decision biased by the rise of VREF
---------------------------------------------
With the start-up wait cut to 36 cycles the first comparator sample came at 325 us,
while VREF, behind the host's 1 kOhm and 100 nF, was still 11 mV low and rising. The
injected step follows RAMP - VREF down as VREF rises, and F lags it by about one filter
time constant, so F read 2.5 mV high at tt and 4.3 mV at ss_cold at that decision, 1.7 %
and 2.8 % of the step, which clears the MSB of a part that needs code 16 or 17. RAMP used
to follow the chip's own VREF pin in the benches and hid it. The start-up wait is back at
64 cycles, which leaves about 0.9 mV at F, and DONE rises at 1.404 ms: inside the 1.5 ms
of the specification and over the 1.3 ms that the plan allots (``channel`` runs of commit
d473313, schematic, and the logic testbench).

28. Channel at ss_cold stopped after RAMP moved to the host's reference
-----------------------------------------------------------------------
Once RAMP was taken from the host's own reference, the nominal channel at ss_cold
stopped with "timestep too small" at 306.8 us, 2 ns into a falling clock edge, with the
new search logic and with the old one alike; ``make standin`` stopped at 176.8 us, and
host clocks of 0.80032 us and 0.80037 us ran to the end (99.08 V/V, code 14; commit
d473313, schematic). This is the clock-edge stop of entry 12, moved by the netlist
change. The power bench at ss_cold stopped the same way at 90.3 us and finished with the
clock 1 ns and 2 ns later, and the decision bench on the 1 Ohm rail stopped at ss_cold at
124.3 us as committed and at 5.58 us with the clock 1 ns and 2 ns later (commit 0af9afd).

29. Reference current followed the supply
-----------------------------------------
The tail current at code 16 rose 8.7 % from 1.08 V to 1.32 V at tt, and the held gain
6 %, because the reference's mirrors saw drain voltages that move with VDD: MREF3 at
0.81 V against MREF4 at 0.23 V gave the mirror 14 % excess current at 1.08 V and 18 % at
1.32 V, and the output mirror added 4.6 % (scratch operating points of commit b89cbfa).
The reference, its output mirror and the OTA and comparator bias outputs are now
cascoded, each cascode with its own small bias branch, and a second start-up pull-down
on the PMOS cascode gate, because the cascoded loop stayed at 24 pA at ss_cold without
it. The tail moves +0.9 % at tt and +1.1 % at ss_cold over the supply range. Without the
mirror's excess the tail fell to 5.85 uA and the held gain to 84 V/V, so the R_b units
went from 50 um to 40 um (commit 26026a5, schematic).

30. Output common-mode target from the supply
---------------------------------------------
The CMFB compared the centre tap with a divider from VDD to VREF, so the target moved
20 mV over the supply range. A current from the reference into an rhigh from VREF gave
53, 86 and 124 mV above VREF at ss_cold, tt and ff_hot, and a width-ratioed CMFB pair
54, 75 and 113 mV (scratch schematics, never committed): both follow the process and
temperature far more than the supply. The CMFB pair now compares an rhigh divider of
the centre tap with VREF itself, so the target is a resistor ratio times VREF and the
VREF pin carries only gate leakage. A 0.25 uA bleed on the CMFB diode and a balanced
pair at code 16 hold the common mode within about 15 mV from code 0 to 31, where it
moved from 0.36 V to 0.45 V at ff_hot before; with the bleed the loop had 37.7 degrees
at tt until its slow path went from 1 MOhm to 3 MOhm (commit c24d4f1, schematic).

31. Bias out of headroom hot at 1.08 V
--------------------------------------
At ff, 85 C and 1.08 V the DAC's shared cascode sat 109 mV inside triode at code 31,
because the DAC and its cascode needed 0.455 V where 0.427 V was left; it is gone, and
the binary branches drain into the tail node, which they share. The weak-inversion CMFB
diodes sat 7 to 20 mV below their saturation voltage there, so the whole NMOS sink
family runs at twice the density with L = 3 um (commit f2473e1). With the choppers held
a sample's offset pushes one output more than 75 mV below the common mode, and the
trim range bench's step compressed where the sinks had 4 mV of room: over 30 samples at
ff_hot the code for 100 V/V reached 37.1, 32.8 and 31.1 in three attempts that moved
margin between the sinks and the cascodes and the base from 64 to 48 units. The tail at
code 16 went up 4 %, and the codes lie within 10.2 to 28.3 (commit 305d151, schematic).
The room is thin: the least OTA margin is 4.6 mV at ff_hot, and at ff, 85 C and 1.32 V
it is -1.2 mV (``make crossings``). The headroom cost about 700 um2 of gate in the trim
cell and 880 um of rhigh in the OTA, and no power: the OTA takes 13.14 uA at tt.

32. Two copies in one operating point
-------------------------------------
The supply bench puts two channels on 1.08 V and 1.32 V rails in one deck. At ss, 85 C
and 1.08 V both VREF pins settled at 0.177 V, each sinking 123 uA, with gains of 55 and
51 V/V, while one copy alone converged right. The deck now allows 1000 iterations for
the operating point and stops with a message when either VREF is off by more than 1 mV
or either output common mode is more than 50 mV from its target (commit f2473e1).

33. Channel start check on a floating node
------------------------------------------
A start-state check that also held F within 10 mV of zero stopped the ss_cold channel
after its whole transient: with the supply off every switch on F is open, and the
operating point put F at 31.6 mV, which the start-up wait charges away (commit 1e5b854,
schematic). The channel bench checks the supply and VREF at the start and F only where
it matters, at the end of the search and before DONE.

34. Filter time constant above the search window at ss_cold
-----------------------------------------------------------
The whole run of commit c5ed39f read the filter time constant at 35.0 us at ss_cold
and 27.0 us at tt, against 30.3 us and 22.3 us in the run of commit da29889 and against
the 32.0 us for which the 44-cycle windows are sized. The same filter bench with the
OTA and trim schematics of commit f1eec2a reads 31.0 us at ss_cold (scratch ``signoff
sim`` run on commit e955956), so the new bias moved it, most likely through the OTA's
output resistance, which the longer sinks raise and which sits in series with the
switched C2. The decision still settles in 128.8 us at ss_cold, and F at DONE lies within
0.05 mV of its level.

The figure moves in whole transfer periods: F changes only at each transfer, 4 us apart,
and the row reads the first transfer after which F has made 63.2 % of its step, so 35.0 us
meant a 63 % point between 31 and 35 us. C3 is now 0.70 pF instead of 0.80 pF: the filter bench reads
31.0 us at ss_cold and at ss, -20 C and 1.32 V, and a single-pole fit to the transfer
levels from 10 to 78 us after the step gives 26.0 us (scratch ``signoff sim`` runs of
commit 6d06cd3 with the change, schematic). C3 at 0.62 pF read the same 31.0 us with a
25.2 us fit, so it bought no whole period and would have moved the corner further from
5 kHz; the corner at ss_cold moves from 5.74 to 5.96 kHz.

35. Stops in the whole run of commit c5ed39f
--------------------------------------------
ngspice stopped three transients with "timestep too small": the channel of ss_cold
sample 1 at 1.6908 ms, after DONE, the decision bench on the 1 Ohm rail at ss_cold at
94.3 us, and the ripple bench at ff_hot at 14.3 us. Every other transient of the run,
the eleven other channel runs included, ran to its end. The ripple deck printed a figure
from its stopped run, which sign-off voided; the cause of the stops is the one of entry
12.

36. Channel of ss_cold sample 1 stopped after DONE
--------------------------------------------------
The whole run of commit c5ed39f stopped the channel of ss_cold sample 1 at 1.6908 ms,
during the gain read-out after DONE, and the same deck stopped there again in a scratch
run of commit 6d06cd3. The same sample and the next one were run with the host clock at
0.8003, 0.8013 and 0.8023 us, with the trapezoidal method of the bench and with Gear
(``signoff sim`` runs of commit 6d06cd3, ss_cold, schematic). Sample 1: trapezoidal
stopped at 1.6908 ms and at 386.8 us (0.8023 us) and read 98.206 V/V at 0.8013 us; Gear
read 98.212 V/V at 0.8003 us and stopped at 136.8 us (0.8013 us) and 494.8 us
(0.8023 us): two of six runs of that sample finished. Sample 2 ran to its end in all six,
98.328 to 98.331 V/V. Neither method removes the stops; they are numerical accidents at
single clock edges that move with every change of the netlist, the host clock or the
method. ``make standin SAMPLES=2 DELAY=0.8013u`` runs the deck with a moved clock as a
stand-in. The gain of sample 2 moves by 0.003 % between the two methods at the same clock
and by 0.003 % over its six runs, so the moved clock does not move the figure that the row
reads.

In the whole run of commit 86eef16, with C3 at 0.70 pF (entry 34), all twelve channel runs
ran to their end with the trapezoidal method at the committed clock, ss_cold sample 1 at
98.214 V/V, and the gain row is met. In the same run ngspice stopped the decision bench
on the 1 Ohm rail at ss_cold at 170.3 us and the ripple bench at ff_hot at 218.3 us
instead; those two stand on the pending list under a ``tool:`` reason.

37. Comparator benches behind a stale filter
--------------------------------------------
The comparator benches (``comp_delay``, ``comp_offset``) and the start-up bench took F
from a kit equivalent of the first filter, 1.4 pF and 28 MOhm of rhigh, after C3 had gone
to 0.8 pF and then 0.7 pF. The charge that the comparator puts on F moves it twice as far
on the real C3. The equivalent is now C3's own 0.70 pF unit and 38.6 MOhm of rhigh, the
filter's 27 us time constant at tt. With it the near decision at ff_hot, RAMP 0.5 mV
above F, leaves RAMP 0.015 mV above F when the comparator is sampled, against 0.121 mV
with the old equivalent: still right at every corner, with little room at ff_hot. The
offset over 30 samples reads -0.863 to +0.601 mV (3 sigma) against -0.866 to +0.604 mV,
and the reference start-up at ss_cold 58.8 us against 70.1 us (``signoff sim`` runs of
commits 9fc1220 and f5f5cfb, schematic).

38. Near decision wrong at ff, 85 C and 1.32 V
----------------------------------------------
With F behind C3's own 0.70 pF (entry 37), ``make crossings`` found the near decision of
``comp_delay`` wrong at ff, 85 C and 1.32 V: RAMP was set 0.5 mV above F, but by the
time the comparator was sampled F had moved up by 0.6 mV and sat 0.096 mV above RAMP
(nominal run of commit c74b0f4, schematic). F moved 0.64 mV peak to peak through the
bench's RAMP steps, which reach F through the input device's capacitance and leave with
the filter's 27 us time constant. The comparator draws 3.0 uA there against its 2 uA
budget at typical. The comparator is not changed in this landing; the case is listed
(``crossing_comp_near``).

39. Unit devices moved the reference current and the output common mode
------------------------------------------------------------------------
The constant-gm reference had MREF1 in 10 um fingers and MREF2, four times as wide, in
20 um fingers. Cut into 10 um units, MREF2's ratio to MREF1 became exactly four, and the
reference ran 17 % higher: the code-16 tail current went from 8.01 to 9.35 uA at tt, the
held gain at code 16 from 107.7 to 119.7 V/V, and the code for 100 V/V from 9.5 to -0.2,
below the range (``trim_range`` and ``trim_dac``, nominal, schematic). R_b's four units
went from 40 to 46.7 um, which gives 7.81 uA and code 10.2 at tt, 10.9 at ss_cold and
15.6 at ff_hot. With the folding sinks cut into the CMFB diode's 1.5/3 unit the output
common mode rose by 17 mV at every corner (409 mV at tt against 392 mV); the least
saturation margin went from 13.0, 16.8 and 4.6 mV to 14.1, 17.2 and 9.3 mV at tt,
ss_cold and ff_hot, and the CMFB phase margin from 60.7, 52.3 and 60.8 to 68.8, 66.6 and
67.0 degrees (``ota_dc`` and ``cmfb_loop``, nominal, schematic). The channel at tt trims
to code 12 and reads 97.91 V/V against 98.59 V/V before (``channel``, nominal,
schematic). These runs were made on commit 8b4c4cc.

40. First OTA routing coupled the clocks into one output
--------------------------------------------------------
The first extraction of the OTA showed 29 fF from ck1 to outn and 47 fF from ck2 to outp,
against under 4 fF to the other output: the clock tracks ran beside one output's track
through the channels, which would turn the chopper edges into an offset. The channel
tracks were reordered so that the clocks sit at the far side from the outputs, and the
output spines were moved onto the chopper's axis. Each clock now couples 0.26 fF or less
into either output, equal on both sides.

41. Injector plate wiring pulled the ratio down by 1.3 %
--------------------------------------------------------
The first drawn injector read -1.25, -1.07 and -1.46 % against 1/100 at tt, ss_cold and
ff_hot (``inj_alone``, extracted). Magic puts about 536 fF on each plate net, 336 fF to
VSS and 194 fF to VREF, mostly from the TopMetal1 pads and straps over the unit array;
that is 1.7 % of C_node, on the divider side only. A plate of the gate net on Metal5 over
one of the drive net on Metal4, 10 by 6.2 um on each side, gives C_inj its hundredth of
that wiring (5.7 fF on the dp side, 5.4 fF on the dn side). The ratio then reads +0.081,
+0.140 and +0.009 % (schematic +0.085, +0.144 and +0.012 %), and since both sides of the
divider now hold the same share of metal, the ratio no longer moves with the MIM corner.
The trim plate is sized to Magic's capacitance, about 0.31 % of ratio per fF; a later
field-solver extraction may ask for a different size.

42. Layout traps of Magic's generators on this kit
--------------------------------------------------
Four traps were met while drawing the three cells, each fixed in the layout scripts:

- Magic's cap_cmim generator clamps w and l at 30 um. C1 (39.8 um) is drawn with
  ``wmax 40 lmax 40``; the kit's own MIM area limit still holds.
- The EXTBlock that ``layout/res_layers.py`` adds is 0.2 um wider than each rhigh, so
  resistor units at a 1.2 um pitch broke EXTB.b; the array pitch is 1.3 um.
- Erasing Vmim in Magic also erases the MIM under it. The injector's unit, cut down to a
  2.04 um contact square, paints its MIM back after the cut (MIM.a and MIM.e otherwise).
- The MOS generator's own gate and contact vias put Metal2 pads that broke M2.b and V1.b
  beside the injector's switches; they are drawn with the generator's vias off and
  wired on Metal1.

43. Transients at ss_cold stop with the drawn cells' wiring
-----------------------------------------------------------
With the OTA, trim DAC and injector simulated from their annotated netlists, the whole
run of commit bead0dd lost eight transient runs to "timestep too small" at a clock edge,
most at ss_cold and most naming the host rail's decoupling node xrail.dec: the channel at
ss_cold sample 1 and ff_hot sample 2, and decision, inj_ratio, power, gate_transfer and
decision_rail at ss_cold. On the schematic netlists of commit c74b0f4 only decision_rail
at ss_cold and ripple at ff_hot stopped. The added wiring capacitors move the clock edges'
time points, which entries 12, 28 and 36 found to decide where the kit's gate-current
model stops a run. No fix is in this landing; the rows stand on ``signoff/pending`` with
the figures of the runs that ended.
