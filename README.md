# Rudek

Rudek is a self-calibrating biopotential recording channel for a low-power
microcontroller on IHP SG13G2. It runs from the 1.2 V core supply (1.08 V to 1.32 V,
-20 C to 85 C) with sg13_lv devices only. A chopper-stabilised, fully differential
folded-cascode OTA gives an open-loop gain gm·R/2 of 100 V/V into an rhigh load, a
switched-capacitor low-pass turns its output into one node F referred to VREF, and a
continuous-time comparator trips when the host's ramp crosses F. At every reset a
five-bit successive-approximation search trims the OTA tail current until an injected
1.5 mV input gives a 150 mV step at F.

## Block diagram

```
 ELP ─┬─► rudek_chop ─► rudek_ota ─► rudek_scf ─► F ─► rudek_comp ─► OUT
 ELN ─┘      ▲  gates ▲  gm·R, CMFB     ▲ four C2        ▲ RAMP, EN
             │        │                 │                │
          rudek_inj ──┘  itail ◄── rudek_trim ◄── TRIM, HALF ◄── rudek_cal (FSM)
 (C_inj : C_div, from RAMP - VREF)  (constant gm on rhigh)            ▲ OUT
 CLK ─► rudek_clk ─► ck1 ck2 (choppers) ci1 ci2 (input) p1..p4 (filter) fclk (FSM)
            ▲ sel1 sel2 (flying-capacitor pairs, from rudek_cal)
```

## Results

The table gives the main figures of the whole run `signoff run signoff/rudek.toml` of
commit 77dce01 in a clean clone, which ended in SIGNOFF OPEN. Every figure is from the
schematic netlists (xschem leaves, estimated wire loads); no block is drawn yet. Where a
row takes three mismatch samples, the range over them is given.

| Figure (bench) | Specification | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Trimmed gain, nominal (channel) | 95 to 105 V/V | 95.97 | stopped; stand-in 96.09 | 96.06 | met at tt and ff_hot |
| Trimmed gain, 3 samples (channel) | 95 to 105 V/V | 94.33 to 99.44 | 97.49, two runs stopped | 94.25 to 98.41 | unmet |
| Selected code, nominal (channel) | reported | 12 | stopped | 24 | |
| Search time from reset release (channel) | 1.5 ms on the model | 1.26 ms | 1.26 ms (sample 1) | 1.26 ms | recorded |
| Gain at code 16, no search, 3 samples (untrimmed) | reported | 98.6 to 106.5 | 101.7 to 116.9 | 89.8 to 94.0 | reported |
| One search decision (decision) | at most 250 us | 199.5 | 215.7 | 185.8 | met |
| Power while recording and converting (power) | at most 35 uW at tt | 20.4 | | | met |
| Input-referred noise, 1 Hz to 5 kHz (noise, estimate) | at most 8 uVrms | 2.42 | 2.56 | 2.31 | met |
| White floor near 250 kHz (noise, estimate) | design target 40 nV/rtHz | 34.2 | 36.2 | 32.6 | met |
| Supply rejection at 1 kHz, worst of 3 samples (psr) | at least 50 dB | 63.0 | 58.8 | 67.0 | met |
| Error from 10 mVpp ripple at 250 kHz (ripple) | under 20 uV (stretch) | 2.84 | 2.36 | 2.30 | met |
| Filter corner (filter) | reported | 4.74 kHz | 4.02 kHz | 5.27 kHz | reported |
| Filter time constant (filter) | at most 34.9 us | 42.3 | 50.3 | 38.3 | unmet |
| Residual offset at F, input-referred, 3 samples (untrimmed) | within 15 uV | -58.8 to 48.3 | | | unmet |
| CMFB phase margin (cmfb_loop) | at least 45 deg | 58.8 | 50.5 | 59.9 | met |
| Reference start-up after a 1 us ramp (startup) | at most 100 us | 7.5 us | 10.6 us | 5.3 us | met |
| OTA current with CMFB (ota_dc) | 14 uA at tt | 13.6 uA | | | met |
| Least OTA saturation margin (ota_dc) | at least 0 mV | 18.6 mV | 21.1 mV | 23.7 mV | met |
| Trim DNL at the 15-to-16 carry, 3 samples (trim_dac) | within 0.25 LSB | -0.037 to 0.045 | | | met |
| Comparator delay at 5 mV overdrive (comp_delay) | at most 1 us | 0.69 us | 0.96 us | 0.48 us | met |
| Clock dead time (clk_phases) | 2 ns to 10 ns | 4.71 to 4.93 ns | 7.86 to 8.18 ns | 2.82 to 2.90 ns | met |
| Select edge after its phase ends (clk_phases) | at least 0 ns | 1.20 ns | 1.18 ns | 1.20 ns | met |

The search trims the gain to about 96 V/V rather than 100 V/V, because the gate, switch
and wiring capacitance make the injected step 1/95.7 of RAMP - VREF, and the residual
offset at F spreads the samples on both sides of that. At ss_cold ngspice stops the
channel transient with "timestep too small" at the first point of a clock edge, 204.8 us
into the nominal run, and two of the three samples stop as well. The stop moved with a
10 ps shift of the host clock, and not with the truncation tolerance, the kit's
gate-current model or the co-simulator (`doc/failures.rst`). `make standin` runs the same
deck at ss_cold with the host clock 10 ps later; its figure above is a stand-in from
`make standin` on the netlists of commit 77dce01 (schematic, code 11), not a sign-off.

The whole run's transients cost about 610 CPU minutes (channel 418, untrimmed 63,
decision 57, ripple 32, filter 27, power 13, from the analysis times that ngspice
reports); the spec check took 85 minutes and `.ci/run` 86 minutes on 8 cores. A channel
run costs 39 to 46 CPU minutes, against 10 in the plan, so CI would not finish in its 120
minutes on a machine with 2 cores.

Rows that are not met, and every part of the specification not built yet, are listed
in `signoff/pending`.

![Search and step at tt](doc/channel_tt.png)

The figure shows F and the trim code through the whole-channel run at tt: the start-up
wait, five decisions, DONE, recording at zero input and the 1 mV step. It was made by
`make plots CORNER=tt` from the whole run of commit 77dce01.

## Use

```
make          # netlists, logic image, and the channel at typical: gain, code, search time
make test     # what CI runs: build, logic testbench, signoff run, pending list, unit tests
make standin  # the channel at ss_cold with the host clock 10 ps later (stand-in, see below)
make crossings  # each block's shortest bench at the supply, temperature and passive crossings
```

`make test` needs the sign-off command `signoff`, which the project uses but does not
contain. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
The other tools are xschem, ngspice 45 with XSPICE and d_cosim, Verilator with g++ (the
search logic is verilated for d_cosim by ngspice's `vlnggen` script), Icarus Verilog for
the logic testbench, and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy,
scipy, matplotlib and pytest is installed by `.ci/run`, and so are g++ and Verilator
where they are missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block each |
| `spice/` | hand-written levels above: `rudek_core`, `rudek`, and the logic glue `rudek_logic` |
| `rtl/` | search FSM `rudek_cal` and its Icarus testbench |
| `benches/` | ngspice decks, one per bench of `signoff/rudek.toml` |
| `analysis/` | waveform measurements that the benches' post scripts run |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | datasheet, design review, design failures |
| `tests/` | unit tests of the measurements, with their cases |
