* ============================================================================
* comp_offset.sp    Comparator input offset at the calibration level
* ============================================================================
.include benches/lib/drive.spice

.param vf=0.45
.csparam vf={vf}

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vground vss 0 0

* bias from the trim at code 16
xbias vdd vss itail itail icomp trim_bias

* F at the calibration level behind the filter's own impedance
xfilter f vss filter_output vf={vf}

* RAMP through 1 kOhm, swept across F
vramp rampsrc 0 {vf}
rramp rampsrc ramp 1k
ven en 0 {vdd}

xcomp vdd vss f ramp en icomp out rudek_comp
cout out 0 10f

.control
* A trip point can take far more than 50 Newton steps, where the comparator's gain of
* about 1e5 meets F's 28 MOhm return. The sweep's first point also runs to this limit
* before gmin stepping, so it is raised to 500 and no further.
option method=gear reltol=1e-4 itl2=500
save out ramp f
let rampstart = vf - 4m
let rampstop = vf + 4m
dc vramp $&rampstart $&rampstop 10u

* static trip point; F is read there too, as the pair's gate current moves it
let offset_mv = 1e3
let vmid = vecmax(v(out))/2
meas dc ramp_trip when v(out)=$&vmid rise=1
meas dc f_trip find v(f) when v(out)=$&vmid rise=1
let offset_mv = (ramp_trip - f_trip)*1e3
echo "offset_mv = $&offset_mv"
rusage all
.endc
.end
