.. ============================================================================
.. datasheet.rst    Rudek recording channel datasheet
.. ============================================================================

Rudek self-calibrating recording channel
========================================

1. Description
--------------

Rudek amplifies a differential electrode signal by 100 V/V and hands it to the host
as a ramp-compare conversion. The front end is a chopper-stabilised, fully differential
folded-cascode OTA whose gain is gm·R/2, with an rhigh load R across its outputs and a
common-mode loop that holds the outputs at an rhigh ratio of VREF, about VREF + 90 mV,
with no current into the VREF pin. A passive switched-capacitor
low-pass with four flying capacitors turns the differential output into one node F,
held on a capacitor to VREF, with a corner of 6 kHz to 11 kHz over the corners. A
continuous-time comparator trips when the host's RAMP crosses F.

The tail current of the OTA comes from a constant-gm reference on an rhigh resistor, so
gm follows 1/R of the same material as the load. The reference and its mirrors are
cascoded, so the tail current moves about 1 % over the supply range and a trim taken at
one supply holds at the other. A trim holds only at the temperature of its reset. With
the code held the gain moves with temperature, so the host resets the channel again
after the temperature has moved. What is left (mismatch, corner, temperature) is trimmed
at every reset: a five-bit search sets the tail current until a 1.5 mV input, injected
through a 1:100 capacitive divider from RAMP - VREF, gives a 150 mV step at F. The
trimmed gain is therefore set by a capacitor ratio.

2. Pins
-------

The host drives the pins below, each through the source impedance given.

==========  ============================================  =======================
Pin         Level                                         Source in the benches
==========  ============================================  =======================
VDD, VSS    1.2 V (1.08 V to 1.32 V), ramped in 1 us      core rail, see below
ELP, ELN    VREF +- 2 mV                                  20 kOhm each
VREF        0.30 V, bath potential and ramp zero          1 kOhm with 100 nF
RAMP        VREF +- 0.2 V, VREF + 150 mV in the search    1 kOhm
CLK         250 kHz, 50 % duty, 5 ns edges                1 kOhm
RST_N, EN   VDD logic                                     1 kOhm, 5 ns edges
OUT         comparator, high while RAMP is above F        10 fF load
DONE, ERR   end of search, code at 0 or 31                10 fF load
TRIM[4:0]   selected code                                 10 fF load
==========  ============================================  =======================

The supply is modelled as the MCU's core rail: the regulator with 1 Ohm of output
resistance, 100 nF of decoupling beside it, and 0.1 Ohm in each of the VDD and VSS leads.

3. Operation
------------

3.1 Recording
~~~~~~~~~~~~~

The input chopper swaps the electrode pair at 250 kHz. The output chopper sits at the
drains of the NMOS cascodes, with the cascodes and the NMOS sinks inside it, and a
second chopper between the PMOS sources and their cascodes, so the offsets of the input
pair, the sinks, the NMOS cascodes and the sources all leave the OTA as a square wave.
C1 across the outputs and the filter remove it. The output chopper opens all four
switches in the dead time, because overlapping halves would short the outputs, and the
cascode drains that it swaps between the outputs load them like a switched capacitor.
Each flying capacitor samples the output in one chopper half; the two samples of one
period are then placed between F and VREF together, so the square wave cancels inside
each transfer. The filter time constant is R·C1 + (R + 1/(2·f_chop·C2))·C3, plus
about one period of delay between a sample and its transfer. C3 returns F to VREF, so
F follows VREF while it settles after power-up and ignores a bounce of VSS.

3.2 Calibration
~~~~~~~~~~~~~~~

Reset release raises CAL. The input chopper opens, the gates keep their charge on the
injector's dividers, and each injection capacitor swaps between RAMP and VREF in step
with the chopper, in opposite phase on the two sides. The divider nodes sit at VREF
while CAL is low, and the dividers return to VREF, so the gates follow VREF while it is
still settling after power-up. The search waits 64 clock cycles, then sets each bit from
the MSB, waits 44 cycles, samples the comparator through two flip-flops and keeps the
bit while F is below RAMP. After bit 0 it clears CAL and adds the half unit to centre
the quantisation error. F then falls from the calibration level to the recording level,
and the search holds the code for 56 more cycles, seven filter time constants at
ss_cold, before it raises DONE, so that F is within 0.5 mV of its settled level at DONE,
while RAMP still sits at the calibration level. Moving RAMP to the ramp's start and
raising EN move F again, and F then settles with the filter's time constant. A
conversion carries the conversion error of section 4.3. DONE rises 351 cycles (1.404 ms)
after reset release. ERR rises with DONE when the search ended at code 0 or 31, the ends
of the range; it cannot tell a correct end code from an untrimmable part.

The window and the settling are sized for a filter time constant of up to 32 us. The
start-up wait covers the rise of VREF behind the host's 1 kOhm and 100 nF: RAMP - VREF
shrinks as VREF rises, and F lags the injected step by a filter time constant, so a
shorter wait biases the first decision (``doc/failures.rst``, entry 27).

3.3 Conversion
~~~~~~~~~~~~~~

The host raises EN, runs RAMP from VREF - 0.2 V to VREF + 0.2 V and captures the time
at which OUT rises, when RAMP crosses F. OUT stays low while EN is low. The full scale
is +-2 mV at the input.

4. Characteristics
------------------

The figures below come from the whole run ``signoff run signoff/rudek.toml`` of commit
c74b0f4 in a clean clone (``.ci/run`` with an empty HOME), on the schematic netlists
(xschem leaves with junction areas, kit wire-load capacitors on the nets between blocks,
estimated plate loads on the flying capacitors). A figure from another run says so. The
corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives wcs) and ff_hot (1.08 V,
85 C, passives bcs). These tables predate the unit devices and the drawn cells of
section 5, which moved them: the whole run of commit bead0dd, with the drawn cells'
extracted wiring, gives 98.16, 98.51 and 97.67 V/V nominal trimmed gain at tt, ss_cold
and ff_hot.
Every operating point of that run converged; the transient benches stop with a message
when VREF or F starts where it should not (``doc/failures.rst``, entry 26).

4.1 Amplifier and trim
~~~~~~~~~~~~~~~~~~~~~~

The OTA's own figures are taken with the choppers held. The trim DAC runs from 0.75 to
1.23 of its code-16 tail current, and ``trim_range`` finds the code that gives 100 V/V
over 30 mismatch samples at each corner. ``gain_supply`` holds two copies of the channel
on 1.08 V and 1.32 V rails in one deck and compares their gains at code 16.

======================================  ===========  ===========  ===========  =======
Figure (bench)                          tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Gain at code 16, held (ota_dc)          107.7        104.4        104.0        V/V
Held gain, 1.32 V against 1.08 V        +1.14        +1.67        +0.89        %
(gain_supply)
Output common mode (ota_dc)             392.5        393.8        396.7        mV
Least OTA saturation margin, codes 0,   13.0         16.8         4.6          mV
16 and 31 (ota_dc)
Least bias margin (ota_dc)              88.3         47.0         62.3         mV
OTA current with CMFB (ota_dc)          13.14        6.26         29.0         uA
CMFB phase margin (cmfb_loop)           60.7         52.3         60.8         deg
CMFB unity-gain frequency (cmfb_loop)   1.47         0.77         2.52         MHz
Tail current, code 0 / 16 / 31          6.00 / 8.00                            uA
(trim_dac)                              / 9.87
Reference and mirrors (trim_dac)        1.31                                   uA
DNL at the carry, 3 samples (trim_dac)  -0.122 to                              LSB
                                        0.026
Code for 100 V/V, 30 samples            5.5 to       7.3 to       10.2 to
(trim_range)                            13.2         18.0         28.3
Reference start-up, 1 us / 1 ms ramp    10.7 / 0     58.8 / 0     6.7 / 0      us
(startup)
Gate drift over a search at code 31     1.51         0.23         2.11         mV
(gate_drift, 1.42 ms)
Tail margin at the end of it            351.0        230.2        200.3        mV
(gate_drift)
======================================  ===========  ===========  ===========  =======

The reference start-up at ss_cold moved from 70.1 to 58.8 us when the bench's F took
C3's 0.70 pF in place of the first filter's 1.4 pF (``doc/failures.rst``, entry 37).

The reference, its output mirror and the bias outputs are cascoded, so the tail current
moves about 1 % over the supply range; the rest of the held gain's change is the OTA's
own output resistance and folding share. The CMFB compares an rhigh divider of the
centre tap with VREF, so the common mode is a resistor ratio of VREF and moves 4 mV
over the corners. The trim DAC's branches drain straight into the tail node without a
shared cascode, which frees the headroom that ff_hot at 1.08 V needs
(``doc/failures.rst``, entries 29 to 31).

4.2 Noise and supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis. The noise figures are estimates from ``.noise``
with the choppers held: the input-referred density at 250 kHz, where the flicker noise
is chopped away, integrated over 1 Hz to 5 kHz. The electrode resistors are noiseless in
this bench, so the figure is the channel's own. The ripple error is the shift of F,
referred to the input, that 10 mVpp at 250 kHz on the supply pins causes. The error
depends on the ripple's phase against CLK. The figure is at the ripple bench's phase,
with the ripple 0.3 us ahead of CLK.

======================================  ===========  ===========  ===========  =======
Figure (bench)                          tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Input noise, 1 Hz to 5 kHz (noise)      2.31         2.50         2.19         uVrms
White floor near 250 kHz (noise)        32.7         35.4         30.9         nV/rtHz
PSR at 1 kHz, worst of 3 samples (psr)  88.8         85.9         88.7         dB
Ripple error at the input (ripple)      5.15         4.78         (a)          uV
======================================  ===========  ===========  ===========  =======

(a) ngspice stopped the ripple run at ff_hot at 218.3 us ("timestep too small"). The PSR
rose from 68.9 to 75.0 dB to 85.9 to 88.8 dB with the cascoded reference.

4.3 Filter, comparator and clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter figures come from a 1 mV differential step at code 16. The offset at F is F -
VREF with zero input, with the estimated parasitic of 1.5 % of C2 from each F-side plate
of the flying capacitors to VSS. The corner and the response come from the step's
Fourier transform taken piece by piece. The comparator benches take F from a kit
equivalent of the filter's output (C3's 0.70 pF and 38.6 MOhm of rhigh, the filter's
27 us time constant at tt), and the conversion error is RAMP at the comparator's trip
minus F before the conversion, referred to the input, in ``power``.

======================================  ===========  ===========  ===========  =======
Figure (bench)                          tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Filter corner (filter)                  7.85         5.96         9.90         kHz
Filter time constant (filter)           27.0         31.0         19.0         us
Response at 1 kHz (filter)              99.2         98.7         99.5         %
Offset at F, zero input (filter)        1.95         2.11         1.96         mV
Offset at F, zero input, 1 Ohm rail     -            2.11         2.00         mV
(filter_rail)
Injector ratio error, code 16           +0.004       +0.134       -0.189       %
(inj_ratio)
Delay at 5 mV overdrive (comp_delay)    0.31         0.44         0.22         us
Decision 0.5 mV from RAMP (comp_delay)  right        right        right
Current on (comp_delay)                 1.56         0.86         2.53         uA
Current off (comp_delay)                1.00         0.66         6.95         nA
Offset, 3 sigma of 30 samples           -0.86 to                               mV
(comp_offset)                           +0.60
Conversion error at the input (power)   37.2         34.5         61.1         uV
Lag on the ramp, at the input (power)   17.3         24.6         11.7         uV
Dead time, least to largest             4.71 to      7.86 to      2.90 to      ns
(clk_phases)                            4.93         8.18         3.08
Select edge after its phase ends        1.20         1.18         1.20         ns
(clk_phases)
Select edge before its phase starts     2.00         2.01         2.00         us
(clk_phases)
======================================  ===========  ===========  ===========  =======

C3 is 0.70 pF, so that the filter time constant at ss_cold stays within the 32.0 us for
which the search windows are sized (``doc/failures.rst``, entry 34). The figure moves in
whole 4 us transfer periods, since F changes only at each transfer. The offset at F
exceeds 1.5 mV at every corner: the F-side plate loads carry the outputs' common mode,
about 92 mV above VREF, into F at every transfer, and the layout must keep them under 1
% of C2. The comparator is a cascoded 96/2 um PMOS pair on 800 kOhm rhigh loads, two
more resistor-loaded stages and a mirror, on 0.5 uA of tail at tt; a 28 fF capacitor
from F to the inverted enable takes back the charge that the input device puts on F. Its
conversion error is F's movement at the enable edge and its lag on the 5 mV/us ramp. A
comparator within 2 uA cannot resolve in under 70 to 110 ns, 0.35 to 0.55 mV at F on
that ramp, so the 5 uV row stays on ``signoff/pending`` with its best figure
(``doc/failures.rst``, entry 22).

4.4 Whole channel
~~~~~~~~~~~~~~~~~

The channel bench ramps the supply in 1 us, releases RST_N at the end of the ramp, runs
the search with RAMP at VREF + 150 mV from the host's own reference, reads F's recording
level 97 us after DONE and then the low-frequency gain from a 1 mV step on the
electrodes. The table gives the nominal run and the three mismatch samples at each
corner.

======================================  ===========  ===========  ===========  =======
Figure (channel)                        tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Trimmed gain, nominal                   98.59        98.63        98.60        V/V
Trimmed gain, 3 samples                 97.60 to     98.21 to     97.46 to     V/V
                                        98.43        99.18        98.74
Selected code, nominal; samples         12; 13, 13,  18; 21, 21,  14; 14, 14,
                                        12           19           14
Search time from reset release          1.404        1.404        1.404        ms
F at DONE against its recording level   0.004        0.036        0.006        mV
F lag at the first decision             -0.73        -0.78        -0.62        mV
F - VREF at the end of the search       151.0        150.4        151.1        mV
F ripple at the end of the search       0.51         0.37         0.65         mV
Gate drift from CAL to DONE             -0.93        -0.74        0.67         mV
Gain at code 16 without search,         99.9 to      94.5 to      97.9 to      V/V
3 samples (untrimmed)                   103.6        99.0         101.0
Residual offset at F, input-referred,   14.1 to      16.1 to      15.2 to      uV
3 samples (untrimmed)                   27.3         31.4         27.1
One search decision (decision)          93.0         124.2        76.3         us
Power, recording and converting         21.3         9.4          41.5         uW
(power)
======================================  ===========  ===========  ===========  =======

Every channel run of the whole run ended; ss_cold sample 1, which stopped after DONE in
the run of commit c5ed39f, read 98.21 V/V (``doc/failures.rst``, entry 36).

On the schematic of commit c74b0f4 the nominal gain sits 1.4 % below 100 V/V at every
corner, and the samples within 2.6 %. Section 4.5 gives the terms. The residual offset
at F is mostly the estimated plate loads, which put about 2 mV on F at zero input. The
power row of the specification is judged at tt alone.

Figures ``channel_tt.png`` and ``channel_ff_hot.png`` show F and the trim code through
the nominal channel runs, and ``filter_tt.png`` and ``filter_ff_hot.png`` the filter
bench's 1 mV step at code 16. ``make plots CORNER=tt`` and ``CORNER=ff_hot`` made them
from the same whole run.

4.5 Error budget of the trimmed gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search trims one point, F - VREF = 150 mV at the calibration level, so every term
that differs between that point and the recorded low-frequency gain moves the trimmed
gain. The table gives the terms measured at code 16 before the bias of this landing
(nominal ``signoff sim`` runs and plain ngspice runs with sign-off's header of commits
6dd9206 and f5e8809, schematic), in percent of gain, beside the plan's worst-case
budget. The plate loads are the estimated 1.5 % of C2 on each F-side plate.

=============================================  ======  =======  ======  ============
Term (bench)                                   tt      ss_cold  ff_hot  Plan budget
=============================================  ======  =======  ======  ============
Comparator mean offset at the calibration      +0.035  +0.026   +0.050  +-0.7
level (comp_offset)
Half unit against half an LSB (trim_dac)       -0.000  +0.002   -0.001  +-0.8 with
                                                                        quantisation
Plate loads, slope at the 75 mV target         -0.86   -0.94    -0.82   +-1.0 residual
(filter_rail, F at 0 and 1.5 mV)                                        output offset
Output common mode above its target at the     -0.18   +0.04    -0.28
calibration level (gate_transfer)
F offset without plate loads (filter_rail)     -0.23   -0.18    -0.26
Electrodes recording against the injector in   -0.24   +0.25    -0.08   +-0.5 injector
CAL (gate_transfer)
Sum                                            -1.47   -0.80    -1.39
Trimmed gain, nominal, against 100 V/V         -1.74   -1.02    -2.00
(channel, commits fa03a03 and f1eec2a)
=============================================  ======  =======  ======  ============

The plate loads dominate. The search trims the point at which the F-side plate sits at
F's own level, while in recording the plate carries the outputs' common mode into F in
proportion to half the signal, so the recorded gain is about half the plates' share of
C2 lower. A common-mode target at VREF itself would make the plate charge proportional
to the signal in both modes and take the term out, at the cost of 75 mV of headroom for
the NMOS sinks in CAL; a layout that keeps the F-side plate load under 0.2 % of C2 would
do the same. Neither is in this landing, so the terms stand as measured. The ff_hot
channel figure is the nominal run at ff, 85 C and 1.08 V of commit f1eec2a (code 26), and
about 0.6 % of it is not explained by the terms above.

4.6 Crossings
~~~~~~~~~~~~~

``make crossings`` runs each block's shortest bench once, nominal, at five crossings
that the specification's ranges allow beyond the three corners: slow and cold at
1.32 V (ss_cold_high), slow and hot at 1.08 V (ss_hot_low), fast and hot at 1.32 V
(ff_hot_high, since ff_hot itself sits at 1.08 V), and the passives against the
transistors (ss_cold_bcs: ss at 1.08 V and -20 C with bcs passives; ff_hot_wcs: ff at
1.08 V and 85 C with wcs passives). The corners are defined in
``benches/crossings.toml``. These runs are outside CI. They were made on commit 1e5b854
with the bias of this landing, the filter, comparator delay and start-up benches again
on commit c74b0f4, with C3 at 0.70 pF and the comparator benches' F behind it
(schematic), and ``ota_dc`` and ``trim_range`` again on the unit devices and drawn cells
of commit 8b4c4cc (``signoff sim benches/crossings.toml``, nominal, drawn cells
annotated; both benches are DC, so their figures are the schematic's).

======================================  =======  =======  =======  =======  =======  ======
Figure (bench)                          ss_cold  ss_hot   ff_hot   ss_cold  ff_hot   Unit
                                        _high    _low     _high    _bcs     _wcs
======================================  =======  =======  =======  =======  =======  ======
Least saturation margin (ota_dc)        20.8     17.6     10.6     22.9     5.6      mV
Least bias margin (ota_dc)              52.0     89.7     59.7     71.5     34.5     mV
Output common mode (ota_dc)             411.5    412.7    403.8    419.7    403.8    mV
Tail margin, code 31 (gate_drift)       469.4    184.8    438.3    185.3    276.5    mV
OTA current at code 16 (ota_dc)         6.6      14.0     28.1     11.5     15.6     uA
Code for 100 V/V (trim_range)           9.5      15.0     14.5     15.5     8.2
Injector ratio error (inj_ratio)        0.142    0.081    -0.190   -0.078   0.052    %
Dead time, least (clk_phases)           7.00     5.93     2.82     4.35     5.43     ns
CMFB phase margin (cmfb_loop)           53.4     61.3     60.3     53.8     64.0     deg
Input noise, 1 Hz to 5 kHz (noise)      2.45     2.67     2.15     2.12     2.54     uVrms
Gain at code 16 (filter)                98.3     98.2     100.6    95.0     104.5    V/V
Filter time constant (filter)           31.0     27.0     19.0     23.0     27.0     us
Offset at F, zero input (filter)        2.05     1.93     2.07     1.96     2.02     mV
Comparator delay (comp_delay)           0.43     0.33     0.22     0.28     0.33     us
Decision 0.5 mV from RAMP (comp_delay)  right    right    wrong    right    right
Reference start-up, 1 us ramp           52.1     10.1     6.5      28.1     8.7      us
(startup)
======================================  =======  =======  =======  =======  =======  ======

The bias now holds every device in saturation hot at 1.08 V, where the previous bias
left the OTA, the trim sources and the tail up to 111 mV inside triode. At ff, 85 C and
1.32 V the least OTA margin was -1.2 mV before the folding sinks were cut into the CMFB
diode's unit; the unit sinks raise the output common mode by about 17 mV, and the margin
there is now 10.6 mV (``doc/failures.rst``, entry 39). At the same crossing the
comparator decides wrong 0.5 mV from RAMP: F, behind C3's 0.70 pF, moves up 0.6 mV
through the bench's RAMP steps and sits 0.096 mV above RAMP when the comparator is
sampled (``doc/failures.rst``, entry 38). The offset at F misses at every crossing, as
at the corners, by the estimated plate loads. These cases stand on ``signoff/pending``
(``crossing_comp_near`` and ``crossing_f_offset``). With
C3 at 0.70 pF the filter time constant at ss, -20 C and 1.32 V is 31.0 us, within the
32.0 us for which the search windows are sized (35.0 us with 0.8 pF). The supply
rejection read 161 to 169 dB at these nominal runs, which carry no mismatch, and the
budget rows of the OTA, reference and comparator currents, which the plan sets at
typical, are not judged here.

4.7 CPU time
~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit c74b0f4 took 62 minutes on 8 cores from the
install to the last unit test, on an otherwise idle machine. The table gives the CPU time
of its benches, from the analysis time that ngspice reports for each run. The benches
that do not report it (DC, AC, noise and the short transients of ``clk_phases``,
``cmfb_loop``, ``trim_dac``, ``gain_supply`` and ``startup``) take seconds each. The
stopped runs (``decision_rail`` at ss_cold, ``ripple`` at ff_hot) are counted up to their
stop.

=============  =====  ===================  ==================
Bench          Runs   CPU each (s)         CPU total (min)
=============  =====  ===================  ==================
channel        12     1223 to 1452         271.3
trim_range     90     25 to 50             57.8
untrimmed      9      264 to 415           54.1
decision       3      478 to 606           27.8
ripple         3      318 to 396           18.4
filter         3      309 to 362           16.8
decision_rail  2      140 to 415           9.3
power          3      148 to 208           8.6
others                                     11.8
total                                      476.0
=============  =====  ===================  ==================

A channel run still costs 20 to 24 CPU minutes against the plan's 10 (``doc/failures.rst``,
entry 14), so on a machine with 2 cores CI would take about four hours, over its 120
minutes (``signoff/pending``, ``channel_cpu``). The decision bench's windows went from
300 us to 240 us, which saved about a third of its CPU with the same figures, and the
channel's gain step follows DONE once F's recording level is read. CI took 98 minutes, on
a machine shared with other simulations, at the landing before the present bias.

5. Layout
---------

The OTA, the trim DAC and the injector are drawn, each by one Magic script under
``layout/`` (``make layout``). Every other block is still simulated from its schematic.
Each drawn cell is signed off on its own configuration, with DRC in the kit's KLayout deck,
LVS by Magic's extraction and netgen, and one row on the block alone simulated on the
extracted cell. The channel's configuration simulates the drawn cells as their schematic
devices under their schematic names with the wiring capacitors of Magic's extraction
(``make annotated``), because several benches read the operating point of single
devices. Wire resistance is not extracted.

5.1 Cells
~~~~~~~~~

The table gives each drawn cell's area and wiring capacitance from the sign-off runs of
``signoff/rudek_ota.toml``, ``rudek_trim.toml`` and ``rudek_inj.toml`` on commit
8b4c4cc, with the matching that each cell is drawn with.

===========  ==========  ===========  ===========================================================
Cell         Area (um2)  Wiring (fF)  Matching
===========  ==========  ===========  ===========================================================
rudek_ota    30,343      1,564        input pair ABBA in 5/1 units with dummies, one well on the
                                      tail; sinks, CMFB sinks and diodes in one row of 1.5/3
                                      units; PMOS sources interdigitated in 1/4 units; 116 load
                                      segments of 0.5/24.143 in one array, R1 and R2 interleaved,
                                      R6 and R7 interleaved, dummies at both ends; outputs and
                                      choppers mirrored about one axis
rudek_trim   24,657      1,915        bit, base and half units (1/8) in a 9 by 9 common-centroid
                                      array with a dummy ring; MREF1 centred between the halves
                                      of MREF2; R_b units interleaved with dummies
rudek_inj    119,084     2,215        794 unit MIMs in 40 by 20 with a dummy ring, the two sides
                                      in mirrored rows, the eight C_inj units at the centre, a
                                      Metal5 over Metal4 trim plate for C_inj's share of the
                                      plate wiring
total        174,084     5,694
===========  ==========  ===========  ===========================================================

The injector holds 68 % of the drawn area, as finding 36 of the design review expected:
its C_node is large because the input pair's gate load moves with the MOS corner.

5.2 Rows of the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cell's own row, from the schematic (``signoff sim ... --schematic``) and from the
extracted layout (the sign-off runs above), nominal except the DNL, which is the range
over three mismatch samples.

======================================  ===========  ===========  ===========  =======
Figure (bench), schematic / extracted   tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
OTA gain at the code-16 tail, held      106.99 /     106.73 /     101.60 /     V/V
(ota_gain)                              106.98       106.72       101.59
Trim DNL at the carry, 3 samples        -0.123 to    -0.167 to    -0.087 to    LSB
(trim_dac), schematic                   0.027        0.037        0.019
Trim DNL at the carry, 3 samples        -0.062 to    -0.093 to    -0.037 to    LSB
(trim_dac), extracted                   0.002        0.007        -0.001
Tail current at code 16 (trim_dac)      7.814 /      4.060 /      16.58 /      uA
                                        7.814        4.060        16.58
Injector step against RAMP - VREF,      +0.085 /     +0.144 /     +0.012 /     %
error from 1/100 (inj_alone)            +0.081       +0.140       +0.009
======================================  ===========  ===========  ===========  =======

The three DNL samples differ between the two netlists; over 30 samples at tt the DNL's
sigma is 0.060 LSB on the schematic and 0.057 LSB on the extracted layout. The OTA's row is a DC gain, so the wiring
does not move it. The injector's first layout read -1.25 % at tt from its plate wiring
before the trim plate was added (``doc/failures.rst``, entry 41).

.. image:: rudek_ota.png
   :width: 32 %
.. image:: rudek_trim.png
   :width: 32 %
.. image:: rudek_inj.png
   :width: 32 %

The views are made by ``make layout-plots`` from the GDS of each script (OTA, trim DAC
and injector, from the left).

6. Verification
---------------

``make test`` builds the leaf netlists and the verilated logic, runs the logic testbench
in Icarus (self-checking, every threshold code from 0 to 32, ERR at both ends, a reset in
the middle of a search and of the settling, CAL, the half unit and DONE through the
settling, the reset state and the toggling of both select lines), runs
the sign-off runs of the three drawn cells (DRC, LVS, their own rows and, for the OTA,
a planted layout fault: a drain strip of the input pair routed to the other branch, which
LVS must catch), ``signoff run signoff/rudek.toml``, prints ``signoff/pending`` and runs
the unit tests of the waveform measurements in ``analysis/`` and of the annotation in
``layout/``.

The design review's findings and the runs that close them are in
``doc/design_review.rst``. The design failures met so far, with their causes and fixes,
are in ``doc/failures.rst``.
