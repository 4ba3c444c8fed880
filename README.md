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
```

## Results

The table gives the main figures of the last whole run of `signoff run
signoff/rudek.toml` with its run and the source of each figure. Every figure is from
the schematic netlists (xschem leaves, estimated wire loads); no block is drawn yet.

| Figure | Specification | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Trimmed gain (channel) | 95 to 105 V/V | none | none | 94.7 V/V, read too soon after DONE | open, see below |
| Gain at code 16, choppers held (ota_dc) | reported | 99.9 V/V | 101.5 V/V | 92.4 V/V | schematic |
| Input-referred noise, 1 Hz to 5 kHz (noise, estimate) | at most 8 uVrms | 2.42 | 2.56 | 2.31 | met, schematic |
| White floor near 250 kHz (noise, estimate) | design target 40 nV/rtHz | 34.2 | 36.2 | 32.6 | met, schematic |
| Supply rejection at 1 kHz, worst of 3 samples (psr) | at least 50 dB | 67.1 | 62.8 | 72.2 | met, schematic |
| CMFB phase margin (cmfb_loop) | at least 45 deg | 58.8 | 50.5 | 59.9 | met, schematic |
| Reference start-up after a 1 us ramp (startup) | at most 100 us | 7.5 us | 10.6 us | 5.3 us | met, schematic |
| OTA current with CMFB (ota_dc) | 14 uA at tt | 13.6 uA | 6.9 uA | 27.7 uA | met at tt, schematic |
| Least OTA saturation margin, outputs at CM -+ 75 mV (ota_dc) | at least 0 mV | 18.6 mV | 21.1 mV | 23.7 mV | met, schematic |
| Trim DNL at the 15-to-16 carry, 3 samples (trim_dac) | at most 0.25 LSB | 0.045 | 0.066 | 0.030 | met, schematic |
| Comparator delay at 5 mV overdrive (comp_delay) | at most 1 us | 0.69 us | 0.96 us | 0.48 us | met, schematic |
| Clock dead time (clk_phases) | 2 ns to 10 ns | 4.7 to 4.9 ns | 7.9 to 8.2 ns | 2.8 to 2.9 ns | met, schematic |

The channel row comes from the whole run `signoff run signoff/rudek.toml` of commit
1ca5868 in a clean clone (schematic). At ff_hot the search ran to DONE in 1.26 ms, codes
24, 24, 17 and 31 over the nominal run and three mismatch samples, with F at VREF + 149.6
to 151.1 mV at the end of the search. Those runs read the gain with the step 170 us after
DONE, while F was still falling from the calibration level, so 92.6 to 96.0 V/V reads low;
the bench now waits 340 us and has not been rerun in this state.
Every other figure above comes from the schematic netlists through `signoff sim
signoff/rudek.toml BENCH --corner CORNER` on 20 December 2026, with the same benches and
netlists that `signoff run` uses; the whole-run verdict is SIGNOFF OPEN, with the open rows
in `signoff/pending`. The whole-channel, filter, decision, ripple and power transients do
not yet run to their end at tt and ss_cold: ngspice stops them with "timestep too small"
at a clock edge (`doc/failures.rst`). The datasheet in `doc/datasheet.rst` gives the rest.

Rows that are not met, and every part of the specification not built yet, are listed
in `signoff/pending`.

![Search and step at ff_hot](doc/channel_ff_hot.png)

The figure shows F and the trim code through the whole-channel run at ff_hot: the start-up
wait, five decisions, DONE, recording at zero input and the 1 mV step. It was made by
`make plots CORNER=ff_hot` from the run of commit 1ca5868.

## Use

```
make          # netlists, logic image, and the channel at typical: gain, code, search time
make test     # what CI runs: build, logic testbench, signoff run, pending list, unit tests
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
