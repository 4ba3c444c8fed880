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

* F starts at VREF, so the filter needs no long settling
.ic v(xdut.f)=0.3

.option method=gear reltol=1e-4
.control
save v(xdut.f)

* with ripple, then without; F averaged over ten filter cycles
tran 20n 280u 0 100n
meas tran fripple avg v(xdut.f) from=200u to=280u
alter @vripple[sin] = [ 0 0 250k ]
tran 20n 280u 0 100n
meas tran fquiet avg v(xdut.f) from=200u to=280u

* referred to the input at the nominal gain of 100
let error_uv = abs(tran1.fripple - fquiet) / 100 * 1e6
echo "error_uv = $&error_uv"

* run time of the analyses, for the datasheet
rusage all
.endc
.end
