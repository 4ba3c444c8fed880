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
common-mode loop that holds the outputs at VREF + 75 mV. A passive switched-capacitor
low-pass with four flying capacitors turns the differential output into one node F,
held on a capacitor to VREF, with a corner of 6 kHz to 11 kHz over the corners. A
continuous-time comparator trips when the host's RAMP crosses F.

The tail current of the OTA comes from a constant-gm reference on an rhigh resistor, so
gm follows 1/R of the same material as the load. What is left (mismatch, corner,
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

The input chopper swaps the electrode pair at 250 kHz. One inner chopper sits at the
sources of the NMOS cascodes, with the NMOS sinks inside it, and one between the PMOS
sources and their cascodes, so the offsets of the input pair, the sinks and the sources
all leave the OTA as a square wave. C1 across the outputs and the filter remove it.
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
the MSB, waits 48 cycles, samples the comparator through two flip-flops and keeps the
bit while F is below RAMP. After bit 0 it clears CAL, adds the half unit to centre the
quantisation error and raises DONE. ERR means that the search ended at code 0 or 31,
the ends of the range; it cannot tell a correct end code from an untrimmable part.

3.3 Conversion
~~~~~~~~~~~~~~

The host raises EN, runs RAMP from VREF - 0.2 V to VREF + 0.2 V and captures the time
at which OUT falls. The full scale is +-2 mV at the input.

4. Characteristics
------------------

The figures below come from the whole run ``signoff run signoff/rudek.toml`` of commit
77dce01 in a clean clone, on the schematic netlists (xschem leaves with junction areas,
kit wire-load capacitors on the nets between blocks). A figure from another run says so.
The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives wcs) and ff_hot
(1.32 V, 85 C, passives bcs). No block is drawn yet, so no figure is from an extracted
layout.

4.1 Amplifier and trim
~~~~~~~~~~~~~~~~~~~~~~

The low-frequency gain at the preset code is set by the constant-gm tail; the search
then trims it. The table gives the OTA's own figures with the choppers held, and the
trim DAC's. The tail currents at ss_cold and ff_hot come from ``signoff sim`` runs of
the same ``trim_dac`` bench on 20 December 2026, because no row of the whole run asks for
them there.

======================================  ===========  ===========  ===========  =======
Figure (bench)                          tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Gain at code 16 (ota_dc)                99.9         101.5        92.4         V/V
Output common mode (ota_dc)             382          365          403          mV
Least saturation margin (ota_dc)        18.6         21.1         23.7         mV
OTA current with CMFB (ota_dc)          13.6         6.9          27.7         uA
CMFB phase margin (cmfb_loop)           58.8         50.5         59.9         deg
CMFB unity-gain frequency (cmfb_loop)   1.79         1.06         2.95         MHz
Tail current, code 0 / 16 / 31          6.12 / 7.64  3.20 / 4.00  12.3 / 15.4  uA
(trim_dac)                              / 9.07       / 4.74       / 18.3
Reference and mirrors (trim_dac)        1.16                                   uA
DNL at the carry, 3 samples (trim_dac)  -0.037 to                              LSB
                                        0.045
Reference start-up, 1 us / 1 ms ramp    7.5 / 0      10.6 / 0     5.3 / 0      us
(startup)
======================================  ===========  ===========  ===========  =======

Every bias current follows the constant-gm reference, about half of tt at ss_cold and
twice at ff_hot; gm·R stays near 100 V/V because gm follows 1/R_b of the load's own
material. The trim range (0.80 to 1.19 of the nominal tail) covers the 92.4 to 101.5 V/V
spread at code 16 above, but not yet the spread over mismatch samples (section 4.4).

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
Input noise, 1 Hz to 5 kHz (noise)      2.42         2.56         2.31         uVrms
White floor near 250 kHz (noise)        34.2         36.2         32.6         nV/rtHz
PSR at 1 kHz, worst of 3 samples (psr)  63.0         58.8         67.0         dB
Ripple error at the input (ripple)      2.84         2.36         2.30         uV
======================================  ===========  ===========  ===========  =======

4.3 Filter, comparator and clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter figures come from a 1 mV differential step at code 16. The offset at F is F -
VREF with zero input, with an estimated parasitic of 1.5 % of C2 from each F-side plate
of the flying capacitors to VSS until the layout is extracted. The filter rows come from
nominal ``signoff sim`` runs on 21 December 2026, after C2 was resized to 250 fF and C3
to 0.8 pF and returned to VREF, and not from the whole run; the other rows are the whole
run's. The corner and the response come from the step's Fourier transform taken
piece by piece; the sampled derivative used before overstated both on F's steps, and
read 4.72 kHz and 101.1 % at tt before the change where the exact transform gives
4.49 kHz and 97.6 %. The select edges are those of the logic's own flops, co-simulated.

======================================  ===========  ===========  ===========  =======
Figure (bench)                          tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Filter corner (filter)                  8.28         6.08         10.83        kHz
Filter time constant (filter)           22.3         30.3         18.3         us
Response at 1 kHz (filter)              99.2         98.6         99.5         %
Offset at F, zero input (filter)        1.57         1.31         1.92         mV
Offset at F, zero input, 1 Ohm rail     -            1.31         1.94         mV
(filter_rail)
Delay at 5 mV overdrive (comp_delay)    0.69         0.96         0.48         us
Current on (comp_delay)                 0.81         0.40         2.20         uA
Current off (comp_delay)                0.43         0.05         7.9          nA
Dead time, least to largest             4.71 to      7.86 to      2.82 to      ns
(clk_phases)                            4.93         8.18         2.90
Select edge after its phase ends        1.20         1.18         1.20         ns
(clk_phases)
Select edge before its phase starts     2.00         2.01         2.00         us
(clk_phases)
Clock cell current (clk_phases)         0.14         0.09         0.39         uA
======================================  ===========  ===========  ===========  =======

The time constant moves in steps of one 4 us period, because F changes only when a pair
of flying capacitors is transferred. The offset at F exceeds 1.5 mV at tt and ff_hot: the
F-side plate loads carry the outputs' common mode, about 82 mV above VREF at tt, into F
at every transfer (``signoff/pending``). Without those loads the same filter reads 0.20 mV
at tt. On the 1 Ohm rail VSS bounces by 0.30 mV peak to peak at ss_cold and 0.79 mV at
ff_hot, and F - VREF moves by 13 uV at ff_hot.

4.4 Whole channel
~~~~~~~~~~~~~~~~~

The channel bench ramps the supply in 1 us, releases RST_N at the end of the ramp, runs
the search with RAMP at VREF + 150 mV, and then reads the low-frequency gain from a 1 mV
step on the electrodes. The table gives the nominal run and the three mismatch samples
at each corner.

======================================  ===========  ===========  ===========  =======
Figure (channel)                        tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Trimmed gain, nominal                   95.97        stopped      96.06        V/V
Trimmed gain, 3 samples                 94.33 to     97.49, two   94.25 to     V/V
                                        99.44        stopped      98.41
Selected code, nominal and samples      12; 16, 9,   -; 11        24; 28, 21,
                                        9                         20
Search time from reset release          1.26         1.26         1.26         ms
F - VREF at the end of the search       148.3 to     150.1        150.3 to     mV
                                        153.6                     152.8
Gain at code 16 without search,         98.6 to      101.7 to     89.8 to      V/V
3 samples (untrimmed)                   106.5        116.9        94.0
Residual offset at F, input-referred,   -58.8 to     -109.5 to    -32.2 to     uV
3 samples (untrimmed)                   48.3         47.3         56.6
One search decision (decision)          199.5        215.7        185.8        us
Power, recording and converting         20.4         9.4          46.2         uW
(power)
======================================  ===========  ===========  ===========  =======

The search trims the gain to about 96 V/V, 4 % low, because the gate, switch and wiring
capacitance make the injected step 1/95.7 of RAMP - VREF (``doc/design_review.rst``,
finding 14). The residual offset at F, up to about 110 uV at the input against the 1.5 mV
step, moves the trip point on both sides, so two samples fall below 95 V/V. At ss_cold
ngspice stopped the nominal channel run at 204.8 us and two samples at 288.8 us and
474.8 us, each at the first point of a clock edge (``doc/failures.rst``, entry 12).
``make standin``, the same deck at ss_cold with the host clock 10 ps later, ran to its
end on the netlists of commit 77dce01: 96.09 V/V at code 11, search 1.26 ms, F - VREF
149.5 mV at the end of the search (schematic; a stand-in, not a sign-off). The power row of the specification is judged at
tt alone.

Figures ``channel_tt.png`` and ``channel_ff_hot.png`` show F and the trim code through
the nominal channel runs, and ``filter_tt.png`` and ``filter_ff_hot.png`` the filter
bench's 1 mV step at code 16. ``make plots CORNER=tt`` and ``CORNER=ff_hot`` made them
from the same whole run.

4.5 CPU time
~~~~~~~~~~~~

The table gives the CPU time of the transient benches in the same whole run, from the
analysis time that ngspice reports for each run. The other benches (DC, AC, noise and the
short transients of ``clk_phases``, ``comp_delay``, ``trim_dac`` and ``startup``) do not
report it and take seconds each.

=============  =====  ===================  ==================
Bench          Runs   CPU each (s)         CPU total (min)
=============  =====  ===================  ==================
channel        12     2363 to 2733 *       418
untrimmed      9      379 to 448           63
decision       3      1069 to 1188         57
ripple         3      621 to 664           32
filter         3      511 to 548           27
power          3      258 to 276           13
total                                      610
=============  =====  ===================  ==================

\* The three stopped ss_cold channel runs cost 247 s to 899 s.

With the resized filter, the nominal ``signoff sim`` runs of ``filter`` took 331 s, 345 s
and 386 s at tt, ss_cold and ff_hot, and the new ``filter_rail`` 116 s and 73 s at
ss_cold and ff_hot.

The spec check took 85 minutes on 8 cores and ``.ci/run`` 86 minutes. The plan allows
10 CPU minutes a channel run and 200 for the whole run, so on a machine with 2 cores CI
would take about five hours, over its 120 minutes (``signoff/pending``, ``channel_cpu``).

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
