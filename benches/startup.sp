* ============================================================================
* startup.sp    Bias reference start-up from a supply ramp
* ============================================================================
.include benches/lib/drive.spice

.param t_ramp=1u

* supply ramp through 2 Ohm
vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply vdd 2
vground vss 0 0

* EN from a kit buffer on the ramping supply
xenable en vdd vdd vss sg13g2_buf_1

* reference and tail DAC at code 16, the tail measured into the pair stand-in
xbias vdd vss itail tailsrc icomp trim_bias
vtail itail tailsrc 0

* comparator at the calibration level, F behind the filter's own impedance
xfilter f vss filter_output vf=0.45
.ic v(f)=0.45
vramp rampsrc 0 0.46
rramp rampsrc ramp 1k
xcomp vdd vss f ramp en icomp out rudek_comp
cout out 0 10f

.tran 20n {t_ramp + 200u} uic

.control
option method=gear reltol=1e-4
save supply vtail#branch
run
let itail_a = i(vtail)
let npoints = length(itail_a)
let ifinal = itail_a[npoints - 1]
let vmax = vecmax(v(supply))
let vend = 0.999*vmax
meas tran t_end when v(supply)=$&vend rise=1
let ilow = 0.99*ifinal
let ihigh = 1.01*ifinal

* a band never crossed leaves its time at zero
let t_low = 0
let t_high = 0
meas tran t_low when i(vtail)=$&ilow cross=last
meas tran t_high when i(vtail)=$&ihigh cross=last
let t_settle = max(max(t_low, t_high) - t_end, 0)
let t_start_us = t_settle*1e6

* a reference stuck at zero fails outright
if ifinal < 1e-6
  let t_start_us = 1e6
end
let itail_final_ua = ifinal*1e6
let t_ramp_us = t_end*1e6
echo "t_start_us = $&t_start_us"
echo "itail_final_ua = $&itail_final_ua"
echo "t_ramp_us = $&t_ramp_us"
.endc
.end
