* ============================================================================
* comp_delay.sp    Comparator delay, near decisions, on and off current
* ============================================================================
.include benches/lib/drive.spice

.param vf=0.45 vod=5m vnear=0.5m

* supplies, comparator on its own so its current can be read
vsupply supply 0 {vdd}
rsupply supply vdd 2
vsupcomp supcomp 0 {vdd}
rsupcomp supcomp vddcomp 2
vground vss 0 0

* bias from the trim at code 16
xbias vdd vss itail itail icomp trim_bias
vicomp icomp icompin 0

* F at the calibration level behind the filter's own impedance
xfilter f vss filter_output vf={vf}
.ic v(f)={vf}

* RAMP through 1 kOhm, 5 ns edges: steps of 2*vod across F, then vnear above and below it
vramp rampsrc 0 pwl(0 {vf-vod} 2u {vf-vod} 2.005u {vf+vod} 6u {vf+vod} 6.005u {vf-vod}
+                   10u {vf-vod} 10.005u {vf+vnear} 14u {vf+vnear} 14.005u {vf-vnear})
rramp rampsrc ramp 1k

* EN falls at 18 us
ven ensrc 0 pwl(0 {vdd} 18u {vdd} 18.005u 0)
ren ensrc en 1k

xcomp vddcomp vss f ramp en icompin out rudek_comp
cout out 0 10f

.control
option method=gear reltol=1e-4
save out ramp f vsupcomp#branch vicomp#branch
tran 2n 24u
let icomp_total = -i(vsupcomp) + i(vicomp)

* a failed measurement keeps these failing values
let t_rise = 1
let t_fall = 1
let vmid = vecmax(v(out))/2
meas tran vth find v(f) at=1.9u
meas tran t_rise trig v(ramp) val=$&vth rise=1 targ v(out) val=$&vmid rise=1
meas tran t_fall trig v(ramp) val=$&vth fall=1 targ v(out) val=$&vmid fall=1

* near decisions: out must follow the sign of RAMP - F at the end of each 4 us window
meas tran ramp_above find v(ramp) at=13.9u
meas tran f_above find v(f) at=13.9u
meas tran out_above find v(out) at=13.9u
meas tran ramp_below find v(ramp) at=17.9u
meas tran f_below find v(f) at=17.9u
meas tran out_below find v(out) at=17.9u
let near_above_mv = (ramp_above - f_above)*1e3
let near_below_mv = (ramp_below - f_below)*1e3
let near_ok = 0
if (near_above_mv > 0) & (out_above > vmid) & (near_below_mv < 0) & (out_below < vmid)
  let near_ok = 1
end

* F moved by the decisions, before EN falls
meas tran f_pp pp v(f) from=1u to=18u

* on current in both output states, off current after en falls
meas tran i_low avg icomp_total from=1.5u to=1.95u
meas tran i_high avg icomp_total from=5.5u to=5.95u
meas tran i_off avg icomp_total from=22u to=24u
meas tran out_off find v(out) at=23.9u

let t_delay_us = max(t_rise, t_fall)*1e6
let t_rise_us = t_rise*1e6
let t_fall_us = t_fall*1e6
let i_on_ua = max(i_low, i_high)*1e6
let i_off_na = i_off*1e9
let out_off_mv = out_off*1e3
let f_pp_mv = f_pp*1e3
echo "t_delay_us = $&t_delay_us"
echo "t_rise_us = $&t_rise_us"
echo "t_fall_us = $&t_fall_us"
echo "near_ok = $&near_ok"
echo "near_above_mv = $&near_above_mv"
echo "near_below_mv = $&near_below_mv"
echo "f_pp_mv = $&f_pp_mv"
echo "i_on_ua = $&i_on_ua"
echo "i_off_na = $&i_off_na"
echo "out_off_mv = $&out_off_mv"
rusage all
.endc
.end
