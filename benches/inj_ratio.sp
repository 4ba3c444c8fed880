* ============================================================================
* inj_ratio.sp    Calibration step at the OTA gates against RAMP - VREF
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies
vsupply  supply  0      {vdd}
xrail    supply  vdd    vss     host_rail

* bath reference and electrodes at rest
xbath    vref    elp    eln     refhost  host_bath

* host signals: RAMP at the calibration level, code 16
vramp    rampsrc refhost  0.15
rramp    rampsrc ramp   1k
xclock   vdd vss clk sel1 sel2  host_clock
xcode    vdd vss t0 t1 t2 t3 t4 half calheld en  host_code code=16

* CAL rises in the third ck1 phase. The operating point leaves the n side's drive node
* floating, so the first ck1 edge kicks its divider node by about 3 mV, and the reset
* switch returns it to VREF with a time constant of 0.4 us at ss_cold.
vcal     calsrc  0      pwl(0 0 9u 0 9.005u {vdd})
xcal     calsrc  cal    vdd vss  drive

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout out vss 10f

* F starts at VREF, so the filter needs no long settling. The idle pair's plates sit
* between two open switches, and left free they stop the operating point at tt, so
* they start at the common-mode target as if just sampled.
.ic v(xdut.f)=0.3 v(xdut.xscf.topa)={vcm} v(xdut.xscf.bota)={vcm}

.option method=gear reltol=1e-4
.control
save v(xdut.gp) v(xdut.gn) v(ramp) v(vref) v(xdut.f)
tran 20n 38.3u 0 50n

* A failed operating point falls back to a transient one, which starts VREF low behind
* its 100 nF; such a run stops here instead of printing figures.
let vref_start = v(vref)[0]
let f_start = v(xdut.f)[0]
if abs(vref_start - 0.3) gt 3e-3 or abs(f_start - 0.3) gt 1e-3
  echo "error: VREF $&vref_start V and F $&f_start V at the start, not 0.3 V: the operating point failed"
  quit 1
end

let vgate  = v(xdut.gp) - v(xdut.gn)
let vdrive = v(ramp) - v(vref)

* Late windows of five phases in a row, ck1 ck2 ck1 ck2 ck1, weighted so that a linear
* drift of the floating gates cancels. Each phase ends 2.3 us after a whole 4 us. The
* step moves by about 0.02% while the OTA output settles, so the windows start
* 20 us after CAL.
meas tran a1 avg vgate from=29.6u to=30.2u
meas tran b1 avg vgate from=31.6u to=32.2u
meas tran a2 avg vgate from=33.6u to=34.2u
meas tran b2 avg vgate from=35.6u to=36.2u
meas tran a3 avg vgate from=37.6u to=38.2u
meas tran r1 avg vdrive from=31.6u to=32.2u
meas tran r2 avg vdrive from=33.6u to=34.2u
meas tran r3 avg vdrive from=35.6u to=36.2u

* half the swing between the phases is the step that the choppers turn into DC
let gate_step = ((a1 / 2 + a2 + a3 / 2) / 2 - (b1 + b2) / 2) / 2
let ramp_step = (r1 + r2 + r3) / 3
let ratio = gate_step / ramp_step
let ratio_error_pct = 100 * (ratio * 100 - 1)
let step_mv = gate_step * 1e3
let gate_offset_mv = ((a1 / 2 + a2 + a3 / 2) / 2 + (b1 + b2) / 2) / 2 * 1e3

echo "ratio_error_pct = $&ratio_error_pct"
echo "ratio = $&ratio"
echo "step_mv = $&step_mv"
echo "gate_offset_mv = $&gate_offset_mv"

* run time of the analyses
rusage all
.endc
.end
