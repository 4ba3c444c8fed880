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
xbit4 t4 vdd vdd vss sg13g2_buf_1
xtrim vdd vss vss vss vss vss t4 vss itail iota icomp rudek_trim
xpairp vss vref itail vdd sg13_lv_pmos w=40u l=1u ng=4 m=1
xpairn vss vref itail vdd sg13_lv_pmos w=40u l=1u ng=4 m=1
vref refsrc 0 0.3
rref refsrc vref 1k
xiota iota iota vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1

* F at the calibration level behind the filter's own impedance
xfilter f vss filter_output vf={vf}

* RAMP through 1 kOhm, swept across F
vramp rampsrc 0 {vf}
rramp rampsrc ramp 1k
ven en 0 {vdd}

xcomp vdd vss f ramp en icomp out rudek_comp
cout out 0 10f

.control
option method=gear reltol=1e-4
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
