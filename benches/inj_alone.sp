* ============================================================================
* inj_alone.sp    Injector step at fixed gate loads against RAMP - VREF
* ============================================================================
.include benches/lib/drive.spice

* supplies
vsupply  vdd     0       {vdd}

* bath reference, and RAMP at the calibration level from the same host source
vrefhost refhost 0       0.3
rref     refhost vref    1k
cref     vref    0       100n
vramp    rampsrc refhost 0.15
rramp    rampsrc ramp    1k

* The chopper's off switches and the OTA pair at code 16 in CAL put 204 fF on each gate
* at tt (190 fF at ss_cold, 230 fF at ff_hot); with the 5 fF wire estimate of
* rudek.spice that is a fixed 209 fF here, so only the injector moves between corners.
cgp      gp      0       209f
cgn      gn      0       209f

* Drive phases as rudek_clk makes them from the host clock: 250 kHz, ck1 while the
* clock is high, 5 ns dead time before each phase.
vck1     ck1src  0       pulse(0 {vdd} 0.3053u 1n 1n 1.994u 4u)
vck2     ck2src  0       pulse(0 {vdd} 2.3053u 1n 1n 1.994u 4u)
xbuf1    ck1     ck1src  vdd 0  sg13g2_buf_2
xbuf2    ck2     ck2src  vdd 0  sg13g2_buf_2

* CAL rises in the third ck1 phase, as in inj_ratio
vcal     calsrc  0       pwl(0 0 9u 0 9.005u {vdd})
xcal     calsrc  cal     vdd 0  drive

xdut vdd 0 gp gn ramp vref cal ck1 ck2 rudek_inj

* The gates sit behind open switches until CAL, held at VREF as the chopper holds them.
.ic v(gp)=0.3 v(gn)=0.3

.option method=gear reltol=1e-4
.control
save v(gp) v(gn) v(ramp) v(vref)
tran 20n 38.3u 0 50n

let vgate  = v(gp) - v(gn)
let vdrive = v(ramp) - v(vref)

* Late windows of five phases in a row, ck1 ck2 ck1 ck2 ck1, weighted so that a linear
* drift of the floating gates cancels, as in inj_ratio.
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

rusage all
.endc
.end
