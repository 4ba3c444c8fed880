* ============================================================================
* power.sp    Supply power while recording and converting
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies
vsupply  supply  0      {vdd}
xrail    supply  vdd    vss     host_rail

xbath    vref    elp    eln     refhost  host_bath

* conversions at 10 kS/s: ramp VREF - 0.2 V to VREF + 0.2 V in 80 us with EN high
vramp    rampsrc refhost  pwl(0 -0.2 10u -0.2 90u 0.2 90.1u -0.2 100u -0.2) r=0
rramp    rampsrc ramp   1k
ven      ensrc   0      pulse(0 {vdd} 10u 5n 5n 80u 100u)
ren      ensrc   en     1k
xclock   vdd vss clk sel1 sel2  host_clock
xcode    vdd vss t0 t1 t2 t3 t4 half cal enunused  host_code code=16 halfon=1

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout out vss 10f

* F starts at VREF, so the filter needs no long settling. The idle pair's plates sit
* between two open switches, and left free they stop the operating point at tt, so
* they start at the common-mode target as if just sampled.
.ic v(xdut.f)=0.3 v(xdut.xscf.topa)={vcm} v(xdut.xscf.bota)={vcm}

.option method=gear reltol=1e-4
.control
save i(vsupply) v(supply) v(xdut.f) v(ramp) v(out) v(vref)
tran 20n 220u 0 100n

* A failed operating point falls back to a transient one, which starts VREF low behind
* its 100 nF; such a run stops here instead of printing figures.
let vref_start = v(vref)[0]
let f_start = v(xdut.f)[0]
if abs(vref_start - 0.3) gt 3e-3 or abs(f_start - 0.3) gt 1e-3
  echo "error: VREF $&vref_start V and F $&f_start V at the start, not 0.3 V: the operating point failed"
  quit 1
end
let power = -v(supply) * i(vsupply)
meas tran pavg avg power from=20u to=220u
let power_uw = pavg * 1e6

* F disturbed by the comparator during the second conversion, at the input
meas tran fswing pp v(xdut.f) from=110u to=190u
let conversion_pp_uv = fswing / 100 * 1e6

* captured code against the static F: RAMP at the first rising edge of OUT in the
* second conversion, against F averaged over the clock period before EN rises
let conversion_error_uv = 1e6
let conversion_f_move_uv = 1e6
let conversion_lag_uv = 1e6
let vmid = vecmax(v(supply))/2
meas tran f_static avg v(xdut.f) from=106u to=110u
meas tran t_trip when v(out)=$&vmid rise=1 td=110u
meas tran ramp_trip find v(ramp) at=$&t_trip
meas tran f_trip find v(xdut.f) at=$&t_trip
if (t_trip > 110u) & (t_trip < 190u)
  let conversion_error_uv = (ramp_trip - f_static) / 100 * 1e6
  let conversion_f_move_uv = (f_trip - f_static) / 100 * 1e6
  let conversion_lag_uv = (ramp_trip - f_trip) / 100 * 1e6
end

echo "power_uw = $&power_uw"
echo "conversion_pp_uv = $&conversion_pp_uv"
echo "conversion_error_uv = $&conversion_error_uv"
echo "conversion_f_move_uv = $&conversion_f_move_uv"
echo "conversion_lag_uv = $&conversion_lag_uv"

* run time of the analyses, for the datasheet
rusage all
.endc
.end
