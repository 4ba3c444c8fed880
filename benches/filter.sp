* ============================================================================
* filter.sp    Step response at the preset code
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies
vsupply  supply  0      {vdd}
xrail    supply  vdd    vss     host_rail

* bath reference, 1 mV differential step at 100 us
xbath    vref    elp    eln     host_bath vin=1m tstep=100u

* host signals, preset code 10000
vramp    rampsrc vref   0.15
rramp    rampsrc ramp   1k
xclock   vdd vss clk sel1 sel2  host_clock
xcode    vdd vss t0 t1 t2 t3 t4 half cal en  host_code code=16

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout out vss 10f

* F starts at VREF, so the filter needs no long settling
.ic v(xdut.f)=0.3

.option method=gear reltol=1e-4
.control
save v(xdut.f) v(vref)
tran 20n 420u 0 100n
set wr_singlescale
set wr_vecnames
wrdata filter.dat v(xdut.f) v(vref)

* run time of the analyses, for the datasheet
rusage all
.endc
.end
