* ============================================================================
* channel.sp    Whole channel: start-up, search and trimmed gain
* ============================================================================
.include spice/rudek.spice
.include spice/rudek_logic.spice
.include benches/lib/drive.spice

* supply ramped in 1 us, reset released at the end of the ramp
vsupply  supply  0      pwl(0 0 1u {vdd})
xrail    supply  vdd    vss     host_rail
vreset   rstsrc  0      pwl(0 0 1u 0 1.005u {vdd})
rreset   rstsrc  rst_n  1k

* VREF comes up with the supply through 1 kOhm and 100 nF; 1 mV step at 1.48 ms
xbath    vref    elp    eln     host_bath vin=1m tstep=1.48m tramp=1u

* RAMP at VREF + 150 mV for the search, EN low
vramp    rampsrc vref   0.15
rramp    rampsrc ramp   1k
ven      ensrc   0      0
ren      ensrc   en     1k
* The host's clock runs before reset release, so the logic sees one clock edge with
* RST_N low; Icarus has no power-up state and resets only on an event.
* Edges stay off the whole microseconds, where d_cosim puts its breakpoints.
vclk     clksrc  0      pulse(0 {vdd} 0.8003u 5n 5n 1.995u 4u)
rclk     clksrc  clk    1k

xdut vdd vss elp eln vref ramp clk rst_n en out done err trim0 trim1 trim2 trim3 trim4 rudek
cout  out   vss  10f
cdone done  vss  10f
cerr  err   vss  10f
ct0   trim0 vss  10f
ct1   trim1 vss  10f
ct2   trim2 vss  10f
ct3   trim3 vss  10f
ct4   trim4 vss  10f

.option method=trap reltol=3e-4 trtol=7
.control
save v(xdut.xcore.f) v(xdut.xcore.gp) v(xdut.xcore.gn) v(vref) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 20n 1.74m 0 100n

* search
meas tran tdone when v(done)=0.6 rise=1
let search_ms = (tdone - 1u) * 1e3
let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4
  meas tran level find v($bit) at=1.73m
  let code = code + weight * (level gt 0.6)
  let weight = 2 * weight
end

* F at the end of the last decision window
let window = tdone - 24u
let windowend = tdone - 8u
meas tran fripple pp  v(xdut.xcore.f) from=$&window to=$&windowend
meas tran fcal    avg v(xdut.xcore.f) from=$&window to=$&windowend
meas tran vrefcal avg v(vref)         from=$&window to=$&windowend
let f_ripple_mv = fripple * 1e3
let f_cal_mv = (fcal - vrefcal) * 1e3

* input gate common mode over the search, floating on the injector
let gatecm = (v(xdut.xcore.gp) + v(xdut.xcore.gn)) / 2 - v(vref)
meas tran cmstart avg gatecm from=12u to=16u
meas tran cmend   avg gatecm from=$&window to=$&windowend
let gate_drift_mv = (cmend - cmstart) * 1e3

* low-frequency gain: five filter cycles before the step and at the end; F falls
* 150 mV when CAL ends, so the step waits 7 filter time constants of ss_cold after DONE
if tdone gt 1.28m
  echo "search ended too late for the gain windows"
  quit 1
end
meas tran fbefore avg v(xdut.xcore.f) from=1.44m to=1.48m
meas tran fafter  avg v(xdut.xcore.f) from=1.70m to=1.74m
let gain = (fafter - fbefore) / 1m

set wr_singlescale
set wr_vecnames
wrdata channel.dat v(xdut.xcore.f) v(vref) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

echo "gain = $&gain"
echo "search_ms = $&search_ms"
echo "code = $&code"
echo "f_ripple_mv = $&f_ripple_mv"
echo "f_cal_mv = $&f_cal_mv"
echo "gate_drift_mv = $&gate_drift_mv"

* run time of the analyses, for the datasheet
rusage all
.endc
.end
