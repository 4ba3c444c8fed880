* ============================================================================
* filter_rail.sp    F - VREF on a 1 Ohm rail
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies, 1 Ohm in each lead
vsupply  supply  0      {vdd}
xrail    supply  vdd    vss     host_rail rlead=1

* bath reference, zero differential input
xbath    vref    elp    eln     refhost  host_bath

* host signals, preset code 10000
vramp    rampsrc refhost  0.15
rramp    rampsrc ramp   1k
xclock   vdd vss clk sel1 sel2  host_clock tclk=1.0003u
xcode    vdd vss t0 t1 t2 t3 t4 half cal en  host_code code=16

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout out vss 10f

* the filter bench's start, outputs and the idle pair's plates together at the CMFB target
.ic v(xdut.f)=0.3 v(xdut.outp)={vcm} v(xdut.outn)={vcm}
+ v(xdut.xscf.topa)={vcm} v(xdut.xscf.bota)={vcm}

.option method=gear reltol=1e-4
.control
save v(xdut.f) v(vref) v(vss)
tran 20n 200u 0 100n

* A failed operating point falls back to a transient one, which starts VREF low behind
* its 100 nF; such a run stops here instead of printing figures.
let vref_start = v(vref)[0]
let f_start = v(xdut.f)[0]
if abs(vref_start - 0.3) gt 3e-3 or abs(f_start - 0.3) gt 1e-3
  echo "error: VREF $&vref_start V and F $&f_start V at the start, not 0.3 V: the operating point failed"
  quit 1
end

* eight filter cycles before the filter bench's step
let offset = v(xdut.f) - v(vref)
meas tran f_offset avg offset from=136u to=200u
meas tran vss_pp pp v(vss) from=136u to=200u
let f_offset_mv = f_offset * 1e3
let vss_bounce_mv = vss_pp * 1e3
echo "f_offset_mv = $&f_offset_mv"
echo "vss_bounce_mv = $&vss_bounce_mv"

* run time of the analyses, for the datasheet
rusage all
.endc
.end
