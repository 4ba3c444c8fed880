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
commit c74b0f4 in a clean clone (`.ci/run` with an empty HOME, `CI=true`), which took
62 minutes on 8 cores and ended in SIGNOFF OPEN, with every item that failed listed in
`signoff/pending`. Every figure is from the schematic netlists of commit c74b0f4
(xschem leaves, estimated wire and plate loads), before the unit devices and the drawn
cells of the datasheet's section 5, which moved them: the whole run of commit bead0dd,
with the drawn cells' extracted wiring, gives 98.16, 98.51 and 97.67 V/V nominal trimmed
gain at tt, ss_cold and ff_hot. Where a row
takes mismatch samples, the range over them is given. The corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C, passives wcs) and ff_hot (1.08 V, 85 C, passives bcs).

| Figure (bench) | Specification | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Trimmed gain, nominal (channel) | 95 to 105 V/V | 98.59 | 98.63 | 98.60 | met |
| Trimmed gain, 3 samples (channel) | 95 to 105 V/V | 97.60 to 98.43 | 98.21 to 99.18 | 97.46 to 98.74 | met |
| Trimmed gain, nominal, centred (channel) | 98 to 102 V/V | 98.59 | 98.63 | 98.60 | unmet at ff_hot with the drawn cells (97.67 V/V, whole run of bead0dd) |
| Selected code, nominal; samples (channel) | reported | 12; 13, 13, 12 | 18; 21, 21, 19 | 14; 14, 14, 14 | |
| Search time from reset release (channel) | 1.5 ms on the model | 1.404 ms | 1.404 ms | 1.404 ms | recorded |
| F at DONE against its recording level (channel) | within 0.5 mV | 0.004 mV | 0.036 mV | 0.006 mV | met |
| Held gain from 1.08 V to 1.32 V, code 16 (gain_supply) | within 2 % | +1.14 % | +1.67 % | +0.89 % | met |
| Code for 100 V/V, 30 samples (trim_range) | codes 2 to 29 | 5.5 to 13.2 | 7.3 to 18.0 | 10.2 to 28.3 | met |
| Least OTA saturation margin, codes 0 to 31 (ota_dc) | at least 0 mV | 13.1 mV | 16.8 mV | 4.6 mV | met |
| Least bias margin, codes 0 to 31 (ota_dc) | at least 0 mV | 88.3 mV | 47.0 mV | 62.3 mV | met |
| Residual offset at F, input-referred, 3 samples (untrimmed) | within 15 uV | 14.1 to 27.3 | 16.1 to 31.4 | 15.2 to 27.1 | unmet |
| Offset at F, zero input (filter) | within 1.5 mV | 1.95 | 2.11 | 1.96 | unmet |
| Filter time constant (filter) | at most 32.0 us | 27.0 | 31.0 | 19.0 | met |
| One search decision (decision) | at most 250 us | 93.0 | 124.2 | 76.3 | met |
| Conversion error at the input (power) | within 5 uV | 37.2 | 34.5 | 61.1 | unmet |
| Power while recording and converting (power) | at most 35 uW at tt | 21.3 | | | met |
| Input-referred noise, 1 Hz to 5 kHz (noise, estimate) | at most 8 uVrms | 2.31 | 2.50 | 2.19 | met |
| Supply rejection at 1 kHz, 3 samples (psr) | at least 50 dB | 88.8 | 85.9 | 88.7 | met |
| Error from 10 mVpp ripple at 250 kHz (ripple) | under 20 uV (stretch) | 5.15 | 4.78 | (a) | |
| CMFB phase margin (cmfb_loop) | at least 45 deg | 60.7 | 52.3 | 60.8 | met |
| Reference start-up, 1 us supply ramp (startup) | at most 100 us | 10.7 | 58.8 | 6.7 | met |
| Injector step against RAMP - VREF (inj_ratio) | 1/100 within 0.3 % | +0.004 % | +0.134 % | -0.189 % | met |
| Clock dead time (clk_phases) | 2 ns to 10 ns | 4.71 to 4.93 ns | 7.86 to 8.18 ns | 2.90 to 3.08 ns | met |

(a) ngspice stopped the ripple run at ff_hot at 218.3 us ("timestep too small"); the
row is a stretch row. The same run stopped the decision bench on the 1 Ohm rail at
ss_cold (`signoff/pending`); every other transient, the twelve channel runs included, ran
to its end.

The bias of this landing holds every device in saturation at ff, 85 C and 1.08 V, and its
cascoded reference keeps the held gain within 1.7 % over the supply range, against 4 % to
8 % before. DONE now waits for F to settle, and on the schematic of commit c74b0f4 the
nominal trimmed gain lies within 0.4 % of 98.6 V/V at every corner; the datasheet gives
the measured terms that keep it below 100 V/V. C3 is 0.70 pF, so that the filter's time constant at ss_cold fits the
search windows. The whole run took 62 minutes on 8 cores, with about 476 CPU minutes of
simulation, and the datasheet gives the CPU time of each bench.

Rows that are not met, and every part of the specification not built yet, are listed
in `signoff/pending`.

![Search and step at tt](doc/channel_tt.png)

The figure shows F and the trim code through the whole-channel run at tt: the start-up
wait, in which F overshoots while VREF still rises behind its 100 nF, five decisions,
the settling after CAL falls, DONE, and the 1 mV step. It was made by
`make plots CORNER=tt` from the whole run of commit c74b0f4 (schematic).

## Use

```
make          # netlists, logic image, and the channel at typical: gain, code, search time
make test     # what CI runs: build, logic testbench, signoff run, pending list, unit tests
make standin  # the channel with the host clock moved (DELAY, CORNER, SAMPLES=2), a stand-in for stopped runs
make crossings  # each block's shortest bench at the supply, temperature and passive crossings
make layout     # the OTA, trim DAC and injector from their Magic scripts, into build/layout
make annotated  # their schematic devices with the layout's wiring capacitance, as simulated
make layout-plots  # doc/rudek_ota.png, rudek_trim.png and rudek_inj.png from the GDS
```

`make test` needs the sign-off command `signoff`, which the project uses but does not
contain. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
The other tools are xschem, ngspice 45 with XSPICE and d_cosim, Verilator with g++ (the
search logic is verilated for d_cosim by ngspice's `vlnggen` script), Icarus Verilog for
the logic testbench, Magic and netgen for the layouts, and the IHP SG13G2 kit under
`$PDK_ROOT`. Python 3 with numpy, scipy, matplotlib, pytest and KLayout's Python module
is installed by `.ci/run`, and so are g++ and Verilator where they are missing.

`make test` signs off each drawn cell on its own configuration (`signoff/rudek_ota.toml`,
`rudek_trim.toml`, `rudek_inj.toml`: DRC, LVS, one row on the block alone) before the
channel. The channel's configuration simulates the drawn cells from
`build/annotated/`, the schematic's devices under their schematic names with the wiring
capacitors of Magic's extraction, because several benches read the operating point of
single devices, which a renumbered extracted netlist can't serve.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block each |
| `spice/` | hand-written levels above: `rudek_core`, `rudek`, and the logic glue `rudek_logic` |
| `rtl/` | search FSM `rudek_cal` and its Icarus testbench |
| `benches/` | ngspice decks, one per bench of `signoff/rudek.toml` |
| `analysis/` | waveform measurements that the benches' post scripts run |
| `layout/` | one Magic script per drawn cell, the resistor-marker fix, the annotation and the layout plots |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | datasheet, design review, design failures |
| `tests/` | unit tests of the measurements, with their cases |
