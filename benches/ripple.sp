* ============================================================================
* ripple.sp    Input error from 10 mVpp supply ripple at 250 kHz
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies, ripple at the clock frequency
vsupply  supply  0      {vdd}
xrail    supply  vddrail vss    host_rail
vripple  vdd     vddrail sin(0 5m 250k)

xbath    vref    elp    eln     refhost  host_bath

* host signals, preset code 10000
vramp    rampsrc refhost  0.15
rramp    rampsrc ramp   1k
xclock   vdd vss clk sel1 sel2  host_clock
xcode    vdd vss t0 t1 t2 t3 t4 half cal en  host_code code=16

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout out vss 10f

* F starts at VREF, so the filter needs no long settling. The idle pair's plates sit
* between two open switches, and left free they stop the operating point at tt, so
* they start at the common-mode target as if just sampled.
.ic v(xdut.f)=0.3 v(xdut.xscf.topa)={vcm} v(xdut.xscf.bota)={vcm}

.option method=gear reltol=1e-4
.control
save v(xdut.f) v(vref)

* with ripple, then without; F averaged over ten filter cycles
tran 20n 280u 0 100n

* A failed operating point falls back to a transient one, which starts VREF low behind
* its 100 nF; such a run stops here instead of printing figures.
let vref_start = v(vref)[0]
let f_start = v(xdut.f)[0]
if abs(vref_start - 0.3) gt 3e-3 or abs(f_start - 0.3) gt 1e-3
  echo "error: VREF $&vref_start V and F $&f_start V at the start, not 0.3 V: the operating point failed"
  quit 1
end

meas tran fripple avg v(xdut.f) from=200u to=280u
alter @vripple[sin] = [ 0 0 250k ]
tran 20n 280u 0 100n

let vref_start = v(vref)[0]
let f_start = v(xdut.f)[0]
if abs(vref_start - 0.3) gt 3e-3 or abs(f_start - 0.3) gt 1e-3
  echo "error: VREF $&vref_start V and F $&f_start V at the start, not 0.3 V: the operating point failed"
  quit 1
end

meas tran fquiet avg v(xdut.f) from=200u to=280u

* referred to the input at the nominal gain of 100
let error_uv = abs(tran1.fripple - fquiet) / 100 * 1e6
echo "error_uv = $&error_uv"

* run time of the analyses, for the datasheet
rusage all
.endc
.end
