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
commit da29889 in a clean clone (`.ci/run`, empty HOME), and, where this landing changed
them, of nominal or sampled `signoff sim` runs and of the mismatch samples of the
channel from the whole run of commit fa03a03; the column "Run" names the source. Every
figure is from the schematic netlists (xschem leaves, estimated wire and plate loads);
no block is drawn yet. Where a row takes mismatch samples, the range over them is given.
Since da29889 the OTA's output chopper sits at the NMOS cascode drains and the
comparator is new, so the rows of the older run that involve those blocks are stale
until the next whole run.

| Figure (bench) | Specification | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Trimmed gain, 3 samples (channel) | 95 to 105 V/V | 98.05 to 99.16 | 98.81 to 99.04 | 97.02 to 97.51 | met | fa03a03 |
| Selected code, samples (channel) | reported | 13, 14, 16 | 13, 14, 16 | 19, 20, 21 | | fa03a03 |
| Search time from reset release (channel) | 1.5 ms on the model | 1.26 ms | 1.26 ms | 1.26 ms | recorded | fa03a03 |
| F lag at the first decision (channel) | reported | 0.047 to 0.049 mV | 0.030 to 0.040 mV | 0.051 to 0.055 mV | | fa03a03 |
| Residual offset at F, input-referred, 3 samples (untrimmed) | within 15 uV | -3.2 to 22.6 | 12.8 to 20.3 | 24.3 to 29.4 (2 samples) | unmet | fa03a03 |
| Comparator offset, 3 sigma of 30 samples (comp_offset) | at most 1 mV | 0.774 | 0.809 | 0.755 | met | aa91843 |
| Comparator delay at 5 mV overdrive (comp_delay) | at most 1 us | 0.31 us | 0.43 us | 0.22 us | met | aa91843 |
| Decision 0.5 mV from RAMP (comp_delay) | right way | right | right | right | met | aa91843 |
| Conversion error at the input (power) | within 5 uV | 210 (f) | 34 | 50 | unmet | aa91843 |
| One search decision (decision) | at most 250 us | 213.6 (f) | 135.4 | 83.2 | met | aa91843 |
| Power while recording and converting (power) | at most 35 uW at tt | 22.7 | | | met | aa91843 |
| Trimmed gain, nominal (channel) | 95 to 105 V/V | 98.26 | 98.98 | 97.24 | met | fa03a03 |
| Input-referred noise, 1 Hz to 5 kHz (noise, estimate) | at most 8 uVrms | 2.36 | 2.48 | 2.26 | met | da29889 |
| Supply rejection at 1 kHz, worst of 3 samples (psr) | at least 50 dB | 71.3 | 68.9 | 75.0 | met | da29889 |
| Error from 10 mVpp ripple at 250 kHz (ripple) | under 20 uV (stretch) | 3.28 | 3.00 | 3.44 | met | da29889 |
| Filter time constant (filter) | at most 34.9 us | 22.3 | 30.3 | 18.3 | met | da29889 |
| Offset at F, zero input (filter) | within 1.5 mV | 1.77 | 1.46 | 2.13 | unmet | da29889 |
| Injector step against RAMP - VREF (inj_ratio) | 1/100 within 0.3 % | +0.009 % | +0.134 % | -0.163 % | met | 6db7ef1 |
| Code for 100 V/V, 30 samples (trim_range) | codes 2 to 29 | 11.2 to 17.5 | 8.0 to 14.3 | 20.3 to 28.1 | met | da29889 |
| CMFB phase margin (cmfb_loop) | at least 45 deg | 59.0 | 50.8 | 60.4 | met | da29889 |
| Least OTA saturation margin, codes 0 to 31 (ota_dc) | at least 0 mV | 16.8 mV | 20.2 mV | 1.8 mV | met | da29889 |
| Clock dead time (clk_phases) | 2 ns to 10 ns | 4.71 to 4.93 ns | 7.86 to 8.18 ns | 2.82 to 2.90 ns | met | da29889 |

(f) In these runs the operating point failed and ngspice fell back to a transient one,
which starts VREF low, so the figure is suspect (`signoff/pending`, `op_fallback`).

The samples of the trimmed gain now lie within 2.7 % of 100 V/V, against 93.70 to
102.02 V/V before, because the residual offset at F fell from up to 92.6 uV to at most
29.4 uV at the input (`doc/failures.rst`, entry 25). The whole run of commit fa03a03 was
still running when this was written: its channel runs cost 34 to 41 CPU minutes each on
a machine shared with other simulations, against 10 in the plan, so CI would not finish
in its 120 minutes on a machine with 2 cores (`signoff/pending`, `channel_cpu`). The
clean-clone run of commit 141d2e1 took 61 minutes on 8 cores and 440 CPU minutes.

Rows that are not met, and every part of the specification not built yet, are listed
in `signoff/pending`.

![Search and step at tt](doc/channel_tt.png)

The figure shows F and the trim code through the whole-channel run at tt: the start-up
wait, five decisions, DONE, recording at zero input and the 1 mV step. It was made by
`make plots CORNER=tt` from the whole run of commit da29889.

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
