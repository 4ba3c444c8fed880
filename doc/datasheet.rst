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
referred to VREF, with a corner near 5 kHz. A continuous-time comparator trips when the
host's RAMP crosses F.

The tail current of the OTA comes from a constant-gm reference on an rhigh resistor, so
gm follows 1/R of the same material as the load. What is left (mismatch, corner,
temperature) is trimmed at every reset: a five-bit search sets the tail current until a
1.5 mV input, injected through a 1:100 capacitive divider from RAMP - VREF, gives a
150 mV step at F. The trimmed gain is therefore set by a capacitor ratio.

2. Pins
-------

The host drives the pins below, each through the source impedance given.

=========  ========================================  ===========================
Pin        Level                                     Source in the benches
=========  ========================================  ===========================
VDD, VSS   1.2 V (1.08 V to 1.32 V), ramped in 1 us  core rail, see below
ELP, ELN   VREF +- 2 mV                              20 kOhm each
VREF       0.30 V, bath potential and ramp zero      1 kOhm with 100 nF
RAMP       VREF +- 0.2 V, VREF + 150 mV in the search 1 kOhm
CLK        250 kHz, 50 % duty, 5 ns edges            1 kOhm
RST_N, EN  VDD logic                                 1 kOhm, 5 ns edges
OUT        comparator, high while RAMP is above F    10 fF load
DONE, ERR  end of search, code at 0 or 31            10 fF load
TRIM[4:0]  selected code                             10 fF load
=========  ========================================  ===========================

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
each transfer. The filter time constant is R·C1 + (R + 1/(2·f_chop·C2))·C3.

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

The figures below were taken from the schematic netlists (xschem leaves with junction
areas, kit wire-load capacitors on the nets between blocks) by ``signoff sim
signoff/rudek.toml BENCH --corner CORNER`` on 20 December 2026. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives wcs) and ff_hot (1.32 V, 85 C,
passives bcs). No block is drawn yet, so no figure is from an extracted layout.

4.1 Amplifier and trim
~~~~~~~~~~~~~~~~~~~~~~

The low-frequency gain at the preset code is set by the constant-gm tail; the search
then trims it. The table gives the OTA's own figures with the choppers held.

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
Reference and mirrors (trim_dac)        1.16         0.62         2.39         uA
Worst DNL at the carry, 3 samples       0.045        0.066        0.030        LSB
(trim_dac)
Reference start-up, 1 us / 1 ms ramp    7.5 / 0      10.6 / 0     5.3 / 0      us
(startup)
======================================  ===========  ===========  ===========  =======

Every bias current follows the constant-gm reference, about half of tt at ss_cold and
twice at ff_hot; gm·R stays near 100 V/V because gm follows 1/R_b of the load's own
material. The trim range (0.80 to 1.19 of the nominal tail) covers the 92.4 to 101.5 V/V
spread at code 16 above.

4.2 Noise and supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis. The noise figures are estimates from ``.noise``
with the choppers held: the input-referred density at 250 kHz, where the flicker noise
is chopped away, integrated over 1 Hz to 5 kHz. The electrode resistors are noiseless in
this bench, so the figure is the channel's own.

======================================  ===========  ===========  ===========  =======
Figure (bench)                          tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Input noise, 1 Hz to 5 kHz (noise)      2.42         2.56         2.31         uVrms
White floor near 250 kHz (noise)        34.2         36.2         32.6         nV/rtHz
PSR at 1 kHz, worst of 3 samples (psr)  67.1         62.8         72.2         dB
======================================  ===========  ===========  ===========  =======

4.3 Comparator and clock
~~~~~~~~~~~~~~~~~~~~~~~~

======================================  ===========  ===========  ===========  =======
Figure (bench)                          tt           ss_cold      ff_hot       Unit
======================================  ===========  ===========  ===========  =======
Delay at 5 mV overdrive (comp_delay)    0.69         0.96         0.48         us
Current on (comp_delay)                 0.81         0.40         2.20         uA
Current off (comp_delay)                0.43         0.05         7.9          nA
Dead time, least to largest             4.7 to 4.9   7.9 to 8.2   2.8 to 2.9   ns
(clk_phases)
Clock cell current (clk_phases)         0.15         0.10         0.40         uA
======================================  ===========  ===========  ===========  =======

4.4 Whole channel
~~~~~~~~~~~~~~~~~

The whole run ``signoff run signoff/rudek.toml`` of commit 1ca5868, in a clean clone,
carried the channel with its search logic to its end at ff_hot only. The table gives its
figures (schematic).

======================================  =============================================
Figure (channel, ff_hot)                Nominal and three mismatch samples
======================================  =============================================
Search time from reset release          1.26 ms in every run
Selected code                           24, 24, 17, 31
F - VREF at the end of the search       149.6 to 151.1 mV
F ripple at the end of the search       1.90 to 1.99 mV peak to peak
Gain read after DONE                    92.6 to 96.0 V/V, read while F still settled
======================================  =============================================

The gain was read with the step 170 us after DONE, while F was still falling from the
calibration level by 1.5 mV to 5.3 mV, so it reads low; the bench now waits 340 us.
Figure ``channel_ff_hot.png`` (``make plots CORNER=ff_hot``) shows that run, and
``filter_ff_hot.png`` the filter bench's 1 mV step at code 16 in the same run (corner
6.42 kHz, 63 % rise after 36.0 us, offset at F -0.07 mV).

4.5 Figures not yet measured
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trimmed gain, the search time, the decision time, the filter corner at every corner,
the ripple error and the power come from long transients of the whole core. At tt and
ss_cold ngspice stops these with "timestep too small" a few nanoseconds into a clock
edge (``doc/failures.rst``), so they give no value yet, and their rows are on
``signoff/pending``. The known limits of the design are listed there too: the comparator's
input pair couples RAMP into F during a conversion, and the filter time constant at
ff_hot is 36 us against the 34.9 us that 5.5 time constants in a decision window allow.

5. Verification
---------------

``make test`` builds the leaf netlists and the logic image, runs the logic testbench in
Icarus (self-checking, every threshold code from 0 to 32, ERR at both ends, a reset in the
middle of a search), runs ``signoff run signoff/rudek.toml``, prints ``signoff/pending`` and
runs the unit tests of the waveform measurements in ``analysis/``.

The design review's findings and the runs that close them are in
``doc/design_review.rst``. The design failures met so far, with their causes and fixes,
are in ``doc/failures.rst``.

The whole run of ``.ci/run`` in a clean clone with an empty HOME took 44 minutes on 8
cores (commit 1ca5868), and ended in SIGNOFF OPEN with the pytest suite passing. Most of
it went to the four channel transients at ff_hot, about 40 minutes each; runs that ngspice
stops end within minutes, and the block benches take seconds each. The channel run is now
1.93 ms long, about 15 % more.
