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

* input step and end of the run, for the sources and the gain windows; DONE rises
* at 1.405 ms, and the step follows the settled level read in the 40 us before it
.param    step_time=1.502m
.param    stop_time=1.762m
.csparam  step_time={step_time}
.csparam  stop_time={stop_time}
.csparam  supply={vdd}

* VREF comes up with the supply through 1 kOhm and 100 nF; 1 mV step at step_time
xbath    vref    elp    eln     refhost  host_bath vin=1m tstep={step_time} tramp=1u

* RAMP at VREF + 150 mV for the search, EN low
vramp    rampsrc refhost  0.15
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
save v(xdut.xcore.f) v(xdut.xcore.gp) v(xdut.xcore.gn) v(vref) v(vdd) v(xdut.cal) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 20n $&stop_time 0 100n

* start state and run length
if time[length(time) - 1] lt stop_time - 1n
  echo "transient stopped early"
  quit 1
end
* F floats behind open switches with the supply off (31.6 mV at ss_cold), so it is not checked
if abs(v(vdd)[0]) gt 10m or abs(v(vref)[0]) gt 10m
  echo "supply or VREF not at zero at the start: the operating point failed"
  quit 1
end
let levelstart = step_time - 40u
meas tran vddlevel  avg v(vdd)  from=$&levelstart to=$&step_time
meas tran vreflevel avg v(vref) from=$&levelstart to=$&step_time
if abs(vddlevel - supply) gt 20m or abs(vreflevel - 0.3) gt 5m
  echo "supply or VREF not at its level before the step"
  quit 1
end

* search
meas tran tdone when v(done)=0.6 rise=1
meas tran tcal  when v(xdut.cal)=0.6 fall=1
if tcal gt tdone - 200u
  echo "DONE rose before F settled"
  quit 1
end
let search_ms = (tdone - 1u) * 1e3
let codetime = stop_time - 10u
let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4
  meas tran level find v($bit) at=$&codetime
  let code = code + weight * (level gt 0.6)
  let weight = 2 * weight
end

* F's lag at the first decision: its last cycle, which the comparator averages, less its last 8
meas tran tfirst when v(trim3)=0.6 rise=1
let sampled = tfirst - 8u
let lastcycle = sampled - 4u
let lastwindow = sampled - 32u
let fref = v(xdut.xcore.f) - v(vref)
meas tran ffirst   avg fref from=$&lastcycle  to=$&sampled
meas tran fsettled avg fref from=$&lastwindow to=$&sampled
let f_lag_mv = (ffirst - fsettled) * 1e3

* F at the end of the last decision window
let window = tcal - 24u
let windowend = tcal - 8u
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

* F over the filter cycle before DONE against its recording level, read just before the step;
* that window starts 57 us past DONE, over twice F's 26 us fall time constant at ss_cold,
* so it takes in about 90% of what is left of F's fall at DONE
if tdone gt step_time - 80u
  echo "search ended too late for the settled level"
  quit 1
end
let donecycle = tdone - 8u
meas tran fdone    avg fref from=$&donecycle  to=$&tdone
meas tran frecord  avg fref from=$&levelstart to=$&step_time
let f_done_mv = (fdone - frecord) * 1e3

* low-frequency gain: five filter cycles before the step and at the end
let after = stop_time - 40u
meas tran fbefore avg v(xdut.xcore.f) from=$&levelstart to=$&step_time
meas tran fafter  avg v(xdut.xcore.f) from=$&after      to=$&stop_time
let gain = (fafter - fbefore) / 1m

set wr_singlescale
set wr_vecnames
wrdata channel.dat v(xdut.xcore.f) v(vref) v(xdut.cal) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

echo "gain = $&gain"
echo "search_ms = $&search_ms"
echo "code = $&code"
echo "f_ripple_mv = $&f_ripple_mv"
echo "f_cal_mv = $&f_cal_mv"
echo "gate_drift_mv = $&gate_drift_mv"
echo "f_lag_mv = $&f_lag_mv"
echo "f_done_mv = $&f_done_mv"

* run time of the analyses, for the datasheet
rusage all
.endc
.end
