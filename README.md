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
commit da29889 in a clean clone (`.ci/run`, empty HOME). Every figure is from the
schematic netlists (xschem leaves, estimated wire and plate loads); no block is drawn
yet. Where a row takes mismatch samples, the range over them is given. That run ended in
SIGNOFF FAIL on one item: the injector bench's operating point failed at tt. The bench
now runs with 1e12 Ohm capacitor shunts, and its row comes from `signoff sim` runs of
commit 6db7ef1; with it, every item that fails in that run is on `signoff/pending`.

| Figure (bench) | Specification | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Trimmed gain, nominal (channel) | 95 to 105 V/V | 98.88 | 98.88 | 97.62 | met |
| Trimmed gain, 3 samples (channel) | 95 to 105 V/V | 95.31 to 102.02 | 96.29 to 101.84 | 93.70 to 100.60 | unmet |
| Selected code, nominal (channel) | reported | 13 | 11 | 20 | |
| Search time from reset release (channel) | 1.5 ms on the model | 1.26 ms | 1.26 ms | 1.26 ms | recorded |
| Gain at code 16, no search, 3 samples (untrimmed) | reported | 100.9 to 101.6 | 100.8 to 107.2 (2 samples) | 92.9 to 94.6 | reported |
| One search decision (decision) | at most 250 us | 205.7 (f) | 127.3 | 75.6 | met |
| Power while recording and converting (power) | at most 35 uW at tt | 21.9 | | | met |
| Input-referred noise, 1 Hz to 5 kHz (noise, estimate) | at most 8 uVrms | 2.36 | 2.48 | 2.26 | met |
| Supply rejection at 1 kHz, worst of 3 samples (psr) | at least 50 dB | 71.3 | 68.9 | 75.0 | met |
| Error from 10 mVpp ripple at 250 kHz (ripple) | under 20 uV (stretch) | 3.28 | 3.00 | 3.44 | met |
| Filter time constant (filter) | at most 34.9 us | 22.3 | 30.3 | 18.3 | met |
| Filter corner (filter) | reported | 8.21 kHz | 6.05 kHz | 10.77 kHz | reported |
| Offset at F, zero input (filter) | within 1.5 mV | 1.77 | 1.46 | 2.13 | unmet |
| Injector step against RAMP - VREF (inj_ratio, 6db7ef1) | 1/100 within 0.3 % | +0.009 % | +0.134 % | -0.163 % | met |
| Code for 100 V/V, 30 samples (trim_range) | codes 2 to 29 | 11.2 to 17.5 | 8.0 to 14.3 | 20.3 to 28.1 | met |
| Comparator offset, 3 sigma of 30 samples (comp_offset) | at most 1 mV | -2.20 to +2.01 mV | | | unmet |
| Conversion error at the input (power) | within 5 uV | 242 (f) | 82 | 89 | unmet |
| CMFB phase margin (cmfb_loop) | at least 45 deg | 59.0 | 50.8 | 60.4 | met |
| Reference start-up after a 1 us ramp (startup) | at most 100 us | 7.3 us | 10.2 us | 5.4 us | met |
| Least OTA saturation margin, codes 0 to 31 (ota_dc) | at least 0 mV | 16.8 mV | 20.2 mV | 1.8 mV | met |
| Comparator delay at 5 mV overdrive (comp_delay) | at most 1 us | 0.58 us | 0.78 us | 0.38 us | met |
| Clock dead time (clk_phases) | 2 ns to 10 ns | 4.71 to 4.93 ns | 7.86 to 8.18 ns | 2.82 to 2.90 ns | met |

(f) In these runs the operating point failed and ngspice fell back to a transient one,
which starts VREF low, so the figure is suspect (`signoff/pending`, `op_fallback`).

Every channel run of that whole run ran to its end, at all three corners and samples;
ngspice stopped one untrimmed run at ss_cold (`doc/failures.rst`). The nominal gain sits
1 % to 2.4 % below 100 V/V, mostly from the estimated plate loads on the flying
capacitors, and the samples spread by -4 % to +3 % with the residual offset at F and
the comparator's offset. Outside CI, `make crossings` found that hot at 1.08 V the bias
devices leave saturation (datasheet, section 4.5).

`.ci/run` on a clean clone of commit 141d2e1, which differs from da29889 only in the
injector bench and the documents, reproduced every figure above, passed the injector rows
and ended in SIGNOFF OPEN in 61 minutes on 8 cores. Its benches cost 440 CPU minutes
(channel 295, untrimmed 46, decision 27, trim_range 25, ripple 17, filter 12, power 12,
the rest 5, from the analysis times that ngspice reports). A channel run costs 19 to 28
CPU minutes, against 10 in the plan, so CI would not finish in its 120 minutes on a
machine with 2 cores.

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
