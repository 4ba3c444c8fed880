* ============================================================================
* gate_transfer.sp    Gate step in CAL against the same step recorded
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies
vsupply  supply  0      {vdd}
xrail    supply  vdd    vss     host_rail

* bath reference, 1.5 mV across the electrodes from the start
xbath    vref    elp    eln     refhost  host_bath vin=1.5m tstep=1n

* host signals: RAMP at the calibration level, code 16
vramp    rampsrc refhost  0.15
rramp    rampsrc ramp   1k
xclock   vdd vss clk sel1 sel2  host_clock
xcode    vdd vss t0 t1 t2 t3 t4 half calheld en  host_code code=16
* CAL rises in the third ck1 phase, as in the injector bench, and stays low when recording
vcal     calsrc  0      pwl(0 0 9u 0 9.005u {vdd})
xcal     calsrc  cal    vdd vss  drive

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout out vss 10f

.ic v(xdut.f)=0.3 v(xdut.xscf.topa)={vcm} v(xdut.xscf.bota)={vcm}

.option method=gear reltol=1e-4
.control
save v(xdut.gp) v(xdut.gn) v(ramp) v(vref) v(xdut.f) v(xdut.ck1) v(xdut.outp) v(xdut.outn) v(supply)

* The gates see the whole phase, edges included, so the step is the chopper-demodulated
* gate difference over four whole periods, in CAL and then recording.
tran 20n 38.3003u 0 50n
let vref_start = v(vref)[0]
let f_start = v(xdut.f)[0]
if abs(vref_start - 0.3) gt 3e-3 or abs(f_start - 0.3) gt 1e-3
  echo "error: VREF $&vref_start V and F $&f_start V at the start, not 0.3 V: the operating point failed"
  quit 1
end
let phase = 2 * (v(xdut.ck1) gt vecmax(v(supply)) / 2) - 1
let demod = (v(xdut.gp) - v(xdut.gn)) * phase
let cm = (v(xdut.outp) + v(xdut.outn)) / 2 - v(vref)
let diff = v(xdut.outp) - v(xdut.outn)
meas tran cal_step avg demod from=22.3003u to=38.3003u
meas tran drive avg v(ramp) from=22.3003u to=38.3003u
meas tran level avg v(vref) from=22.3003u to=38.3003u
meas tran cal_cm avg cm from=22.3003u to=38.3003u
meas tran cal_diff avg diff from=22.3003u to=38.3003u
let cal_ref = (drive - level) / 100

alter @vcal[pwl] = [ 0 0 1 0 ]
tran 20n 38.3003u 0 50n
let vref_start = v(vref)[0]
let f_start = v(xdut.f)[0]
if abs(vref_start - 0.3) gt 3e-3 or abs(f_start - 0.3) gt 1e-3
  echo "error: VREF $&vref_start V and F $&f_start V at the start, not 0.3 V: the operating point failed"
  quit 1
end
let phase = 2 * (v(xdut.ck1) gt vecmax(v(supply)) / 2) - 1
let demod = (v(xdut.gp) - v(xdut.gn)) * phase
let cm = (v(xdut.outp) + v(xdut.outn)) / 2 - v(vref)
meas tran rec_step avg demod from=22.3003u to=38.3003u
meas tran rec_cm avg cm from=22.3003u to=38.3003u

* figures
let cal_transfer_pct = 100 * (tran1.cal_step / tran1.cal_ref - 1)
let rec_transfer_pct = 100 * (rec_step / 1.5e-3 - 1)
let gain_term_pct = 100 * ((rec_step / 1.5e-3) / (tran1.cal_step / tran1.cal_ref) - 1)
let cm_cal_mv = tran1.cal_cm * 1e3
let cm_rec_mv = rec_cm * 1e3
let diff_cal_mv = tran1.cal_diff * 1e3
echo "cal_transfer_pct = $&cal_transfer_pct"
echo "rec_transfer_pct = $&rec_transfer_pct"
echo "gain_term_pct = $&gain_term_pct"
echo "cm_cal_mv = $&cm_cal_mv"
echo "cm_rec_mv = $&cm_rec_mv"
echo "diff_cal_mv = $&diff_cal_mv"

rusage all
.endc
.end
