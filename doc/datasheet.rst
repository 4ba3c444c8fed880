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
one supply holds at the other. What is left (mismatch, corner,
temperature) is trimmed at every reset: a five-bit search sets the tail current until a
1.5 mV input, injected through a 1:100 capacitive divider from RAMP - VREF, gives a
150 mV step at F. The trimmed gain is therefore set by a capacitor ratio.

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
bit while F is below RAMP. After bit 0 it clears CAL and adds the half unit to centre the
quantisation error. F then falls from the calibration level to the recording level, and
the search holds the code for 56 more cycles, seven filter time constants at ss_cold,
before it raises DONE, so that a conversion from DONE on reads F within 0.5 mV of its
settled level. DONE rises 351 cycles (1.404 ms) after reset release. ERR rises with DONE
when the search ended at code 0 or 31, the ends of the range; it cannot tell a correct
end code from an untrimmable part.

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
da29889 in a clean clone (``.ci/run`` with an empty HOME), on the schematic netlists
(xschem leaves with junction areas, kit wire-load capacitors on the nets between blocks,
estimated plate loads on the flying capacitors). That run ended in SIGNOFF FAIL on one
item, the injector bench at tt, whose operating point failed; the bench now runs with
1e12 Ohm capacitor shunts, and its figures come from nominal ``signoff sim`` runs of
commit 6db7ef1. A figure from another run says so. The corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs). No block
is drawn yet, so no figure is from an extracted layout.

Since that run the OTA's output chopper moved to the NMOS cascode drains (commit
f430f34) and the comparator is new (commit aa91843). The comparator figures of section
4.3 come from ``signoff sim`` runs of commit aa91843, the residual offset and the channel
samples of section 4.4 from the runs that the README names; the other figures are those
of the older run and are stale for the OTA and comparator until the next whole run.

In seven runs of that whole run the operating point failed and ngspice fell back to a
transient one, which starts VREF low on its 100 us time constant: ``decision``,
``gate_drift`` and ``power`` at tt, ``untrimmed`` at tt samples 1 and 2, ``trim_range``
at ff_hot sample 17 and the channel at ss_cold sample 2 (``signoff/pending``,
``op_fallback``). Figures of those runs that need VREF settled at the start, marked (f)
below, are suspect.

4.1 Amplifier and trim
~~~~~~~~~~~~~~~~~~~~~~

The OTA's own figures are taken with the choppers held. The trim DAC runs from 0.69 to
1.29 of its code-16 tail current, and ``trim_range`` finds the code that gives 100 V/V
over 30 mismatch samples at each corner.

======================================  ===========  ===========  ===========  =======
Figure (bench)                          tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Gain at code 16, held (ota_dc)          103.9        107.4        95.5         V/V
Output common mode (ota_dc)             391          372          415          mV
Least OTA saturation margin, codes 0,   16.8         20.2         1.8          mV
16 and 31 (ota_dc)
Least bias margin (ota_dc)              101.0        50.3         55.7         mV
OTA current with CMFB (ota_dc)          13.94        7.21         28.3         uA
CMFB phase margin (cmfb_loop)           59.0         50.8         60.4         deg
CMFB unity-gain frequency (cmfb_loop)   1.69         1.02         2.78         MHz
Tail current, code 0 / 16 / 31          5.65 / 8.22                            uA
(trim_dac)                              / 10.64
Reference and mirrors (trim_dac)        1.10                                   uA
DNL at the carry, 3 samples (trim_dac)  -0.053 to                              LSB
                                        -0.012
Code for 100 V/V, 30 samples            11.2 to      8.0 to       20.3 to
(trim_range)                            17.5         14.3         28.1
Reference start-up, 1 us / 1 ms ramp    7.3 / 0      10.2 / 0     5.4 / 0      us
(startup)
Gate drift over a search at code 31     -3.2 (f)     0.21         2.19         mV
(gate_drift)
Tail margin at the end of it            101.0        50.2         89.8         mV
(gate_drift)
======================================  ===========  ===========  ===========  =======

The constant-gm reference doubles every current from tt to ff_hot, so the pair's gm/Id
falls and the cascodes' output resistance falls faster than R: the held gain at code 16
moves from 107.4 to 95.5 V/V, and the trim range is centred so that every corner and
sample lands within codes 2 to 29 (``doc/design_review.rst``, finding 15).

4.2 Noise and supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis. The noise figures are estimates from ``.noise``
with the choppers held: the input-referred density at 250 kHz, where the flicker noise
is chopped away, integrated over 1 Hz to 5 kHz. The electrode resistors are noiseless in
this bench, so the figure is the channel's own. The ripple error is the shift of F,
referred to the input, that 10 mVpp at 250 kHz on the supply pins causes.

======================================  ===========  ===========  ===========  =======
Figure (bench)                          tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Input noise, 1 Hz to 5 kHz (noise)      2.36         2.48         2.26         uVrms
White floor near 250 kHz (noise)        33.3         35.0         32.0         nV/rtHz
PSR at 1 kHz, worst of 3 samples (psr)  71.3         68.9         75.0         dB
Ripple error at the input (ripple)      3.28         3.00         3.44         uV
======================================  ===========  ===========  ===========  =======

The PSR rose from 58.8 to 63.0 dB in the run of commit 77dce01 to 68.9 to 75.0 dB
mainly because the capacitor shunts went from 1e12 to 1e15 Ohm (``doc/failures.rst``,
entry 15).

4.3 Filter, comparator and clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter figures come from a 1 mV differential step at code 16. The offset at F is F -
VREF with zero input, with the estimated parasitic of 1.5 % of C2 from each F-side plate
of the flying capacitors to VSS. The corner and the response come from the step's
Fourier transform taken piece by piece. The comparator benches take F from a kit
equivalent of the filter's output (1.4 pF and 28 MOhm of rhigh), and the conversion
error is RAMP at the comparator's trip minus F before the conversion, referred to the
input, in ``power``.

======================================  ===========  ===========  ===========  =======
Figure (bench)                          tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Filter corner (filter)                  8.21         6.05         10.77        kHz
Filter time constant (filter)           22.3         30.3         18.3         us
Response at 1 kHz (filter)              99.2         98.6         99.5         %
Offset at F, zero input (filter)        1.77         1.46         2.13         mV
Offset at F, zero input, 1 Ohm rail     -            1.46         2.15         mV
(filter_rail)
Injector ratio error, code 16           +0.009       +0.134       -0.163       %
(inj_ratio, commit 6db7ef1)
Delay at 5 mV overdrive (comp_delay)    0.31         0.43         0.22         us
Decision 0.5 mV from RAMP (comp_delay)  right        right        right
Current on (comp_delay)                 1.60         0.91         2.95         uA
Current off (comp_delay)                0.98         0.65         8.20         nA
Offset, 3 sigma of 30 samples           0.774        0.809        0.755        mV
(comp_offset)
Conversion error at the input (power)   210 (f)      34           50           uV
Lag on the ramp, at the input (power)   17.6         24.3         11.8         uV
Dead time, least to largest             4.71 to      7.86 to      2.82 to      ns
(clk_phases)                            4.93         8.18         2.90
Select edge after its phase ends        1.20         1.18         1.20         ns
(clk_phases)
Select edge before its phase starts     2.00         2.01         2.00         us
(clk_phases)
======================================  ===========  ===========  ===========  =======

The offset at F exceeds 1.5 mV at tt and ff_hot: the F-side plate loads carry the
outputs' common mode, about 82 mV above VREF, into F at every transfer, and the layout
must keep them under 1 % of C2. The comparator is a cascoded 96/2 um PMOS pair on
800 kOhm rhigh loads, two more resistor-loaded stages and a mirror, on 0.5 uA of tail at
tt; a 28 fF capacitor from F to the inverted enable takes back the charge that the input
device puts on F. Its conversion error is F's movement at the enable edge and its lag on
the 5 mV/us ramp. A comparator within 2 uA cannot resolve in under 70 to 110 ns, 0.35 to
0.55 mV at F on that ramp, so the 5 uV row stays on ``signoff/pending`` with its best
figure (``doc/failures.rst``, entry 22).

4.4 Whole channel
~~~~~~~~~~~~~~~~~

The channel bench ramps the supply in 1 us, releases RST_N at the end of the ramp, runs
the search with RAMP at VREF + 150 mV, and then reads the low-frequency gain from a 1 mV
step on the electrodes 220 us after DONE. The table gives the nominal run and the three
mismatch samples at each corner. Every channel run ran to its end.

======================================  ===========  ===========  ===========  =======
Figure (channel)                        tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Trimmed gain, nominal (fa03a03)         98.26        98.98        97.24        V/V
Trimmed gain, 3 samples (run of         98.05 to     98.81 to     97.02 to     V/V
commit fa03a03)                         99.16        99.04        97.51
Selected code, nominal; samples         14; 13, 14,  14; 13, 14,  20; 19, 20,
(samples: run of commit fa03a03)        16           16           21
Search time from reset release          1.26         1.26         1.26         ms
F - VREF at the end of the search       149.7        148.6        150.7        mV
F ripple at the end of the search       0.57         0.39         1.22         mV
Gate drift from CAL to DONE             0.38         -0.06        2.58         mV
Gain at code 16 without search,         100.9 to     100.8 to     92.9 to      V/V
3 samples (untrimmed)                   101.6        107.2        94.6
Residual offset at F, input-referred,   -3.2 to      12.8 to      24.3 to      uV
samples (untrimmed, run of fa03a03)     22.6         20.3         29.4 (2)
One search decision (decision)          205.7 (f)    127.3        75.6         us
Power, recording and converting         21.9         10.3         48.9         uW
(power)
======================================  ===========  ===========  ===========  =======

The nominal gain sits 1.1 % to 2.4 % below 100 V/V. Most of that is the plate loads of
section 4.3, which add a slope error of about half their share of C2 to the gain that the
1 mV step reads, while the search trims the point at 150 mV where they cancel. The
samples of that run spread by -4 % to +3 % because the residual offset at F moved each
sample's trip point; with the output chopper at the cascode drains the samples of the
run of commit fa03a03 lie within 2.7 % of 100 V/V (``doc/failures.rst``, entry 25). ngspice stopped the untrimmed run of ss_cold
sample 3 at 18.3 us, so that sample has no figure. The power row of the specification is
judged at tt alone.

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
F offset without the plate loads (filter_rail) -0.23   -0.18    -0.26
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
with the bias of this landing (schematic).

======================================  =======  =======  =======  =======  =======  ======
Figure (bench)                          ss_cold  ss_hot   ff_hot   ss_cold  ff_hot   Unit
                                        _high    _low     _high    _bcs     _wcs
======================================  =======  =======  =======  =======  =======  ======
Least saturation margin (ota_dc)        20.3     12.3     -1.2     21.5     5.0      mV
Least bias margin (ota_dc)              51.3     91.7     62.4     71.1     36.6     mV
Output common mode (ota_dc)             390.2    392.4    392.4    396.1    392.2    mV
Tail margin, code 31 (gate_drift)       469.4    184.8    438.3    185.3    276.5    mV
OTA current at code 16 (ota_dc)         6.5      14.7     29.8     11.4     16.4     uA
Code for 100 V/V (trim_range)           11.5     12.7     11.7     17.3     6.0
Injector ratio error (inj_ratio)        0.142    0.081    -0.190   -0.078   0.052    %
Dead time, least (clk_phases)           7.00     5.93     2.82     4.35     5.43     ns
CMFB phase margin (cmfb_loop)           53.4     61.3     60.3     53.8     64.0     deg
Input noise, 1 Hz to 5 kHz (noise)      2.45     2.67     2.15     2.12     2.54     uVrms
Gain at code 16 (filter)                98.3     98.2     100.6    95.0     104.5    V/V
Filter time constant (filter)           35.0     27.0     19.0     23.0     27.0     us
Offset at F, zero input (filter)        2.05     1.93     2.06     1.96     2.02     mV
Comparator delay (comp_delay)           0.43     0.33     0.22     0.28     0.32     us
Decision 0.5 mV from RAMP (comp_delay)  right    right    right    right    right
Reference start-up, 1 us ramp           58.3     10.3     6.5      33.8     8.7      us
(startup)
======================================  =======  =======  =======  =======  =======  ======

The bias now holds every device in saturation hot at 1.08 V, where the previous bias
left the OTA, the trim sources and the tail up to 111 mV inside triode. Two crossings
still miss a row. At ff, 85 C and 1.32 V the least OTA margin is -1.2 mV: the folding
sinks and the NMOS cascodes share about 15 mV of room hot, with the low output 75 mV
under the common mode, and the OTA draws 29.8 uA there. At ss, -20 C and 1.32 V the
filter time constant is 35.0 us against the 32.0 us for which the search windows are
sized. The offset at F misses at every crossing, as at the corners, by the estimated
plate loads. These cases stand on ``signoff/pending`` (``crossing_hot_high_headroom``,
``crossing_tau`` and ``crossing_f_offset``). The supply rejection read 161 to 169 dB at
these nominal runs, which carry no mismatch, and the budget rows of the OTA, reference
and comparator currents, which the plan sets at typical, are not judged here.

4.7 CPU time
~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit 141d2e1, which differs from da29889 only in the
injector bench and the documents, reproduced every figure above, passed the injector
rows and ended in SIGNOFF OPEN (25 of 40 spec items) in 61 minutes on 8 cores. The
table gives the CPU time of its benches, from the analysis time that ngspice reports for
each run. The benches that do not report it (DC, AC, noise and the short transients of
``clk_phases``, ``cmfb_loop``, ``trim_dac`` and ``startup``) take seconds each.

=============  =====  ===================  ==================
Bench          Runs   CPU each (s)         CPU total (min)
=============  =====  ===================  ==================
channel        12     1155 to 1665         295.0
untrimmed      9      21 to 373            46.0
decision       3      527 to 560           27.2
trim_range     90     10 to 20             25.0
ripple         3      321 to 368           17.1
filter         3      233 to 262           12.4
power          3      139 to 341           12.3
others                                     4.6
total                                      439.5
=============  =====  ===================  ==================

The stopped ss_cold sample of ``untrimmed`` cost 21 s. The run of commit da29889 shared
the machine with other simulations and cost 618 CPU minutes for the same runs (channel
1764 to 1984 s each) in 84 minutes, so these times move by a third with the load on the
machine. A channel run costs 19 to 28 CPU minutes on an unloaded machine against the
plan's 10, after three recorded attempts (``doc/failures.rst``, entry 14), and the whole
run 440 CPU minutes against 200, so on a machine with 2 cores CI would take about four
hours, over its 120 minutes (``signoff/pending``, ``channel_cpu``).

5. Verification
---------------

``make test`` builds the leaf netlists and the verilated logic, runs the logic testbench
in Icarus (self-checking, every threshold code from 0 to 32, ERR at both ends, a reset in
the middle of a search, the reset state and the toggling of both select lines), runs
``signoff run signoff/rudek.toml``, prints ``signoff/pending`` and runs the unit tests of
the waveform measurements in ``analysis/``.

The design review's findings and the runs that close them are in
``doc/design_review.rst``. The design failures met so far, with their causes and fixes,
are in ``doc/failures.rst``.
