* ============================================================================
* filter.sp    Step response at the preset code
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies
vsupply  supply  0      {vdd}
xrail    supply  vdd    vss     host_rail

* bath reference, 1 mV differential step at 200 us
xbath    vref    elp    eln     refhost  host_bath vin=1m tstep=200u

* host signals, preset code 10000
vramp    rampsrc refhost  0.15
rramp    rampsrc ramp   1k
xclock   vdd vss clk sel1 sel2  host_clock tclk=1.0003u
xcode    vdd vss t0 t1 t2 t3 t4 half cal en  host_code code=16

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout out vss 10f

* The operating point holds the choppers still, so the outputs would start at the whole
* offset times the gain. Start them, and the idle pair's plates, which sit between two
* open switches, together at the CMFB target and put the first clock
* edge a quarter period in, where the chopped ripple crosses its mean. F itself still
* takes six filter time constants, so the offset window ends at 200 us.
.ic v(xdut.f)=0.3 v(xdut.outp)={vcm} v(xdut.outn)={vcm}
+ v(xdut.xscf.topa)={vcm} v(xdut.xscf.bota)={vcm}

.option method=gear reltol=1e-4
.control
save v(xdut.f) v(vref)
tran 20n 460u 0 100n

* A failed operating point falls back to a transient one, which starts VREF low behind
* its 100 nF; such a run stops here instead of printing figures.
let vref_start = v(vref)[0]
let f_start = v(xdut.f)[0]
if abs(vref_start - 0.3) gt 3e-3 or abs(f_start - 0.3) gt 1e-3
  echo "error: VREF $&vref_start V and F $&f_start V at the start, not 0.3 V: the operating point failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata filter.dat v(xdut.f) v(vref)

* run time of the analyses, for the datasheet
rusage all
.endc
.end
