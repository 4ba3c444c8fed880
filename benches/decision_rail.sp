* ============================================================================
* decision_rail.sp    One search decision on a 1 Ohm rail
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies, 1 Ohm in each lead
vsupply  supply  0      {vdd}
xrail    supply  vdd    vss     host_rail rlead=1

xbath    vref    elp    eln     refhost  host_bath

* calibration from 5 us, RAMP at VREF + 150 mV
vramp    rampsrc refhost  0.15
rramp    rampsrc ramp   1k
xclock   vdd vss clk sel1 sel2  host_clock
vcal     calsrc  0      pwl(0 0 5u 0 5.005u {vdd})
xdcal    calsrc  cal    vdd vss  drive

* full-range trim steps: code 0, 31 at 160 us, 0 again at 400 us
vcode    codesrc 0      pwl(0 0 160u 0 160.005u {vdd} 400u {vdd} 400.005u 0)
xd0      codesrc t0     vdd vss  drive
xd1      codesrc t1     vdd vss  drive
xd2      codesrc t2     vdd vss  drive
xd3      codesrc t3     vdd vss  drive
xd4      codesrc t4     vdd vss  drive
vlow     low     0      0
xdh      low     half   vdd vss  drive
xde      low     en     vdd vss  drive

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout out vss 10f

* F starts at VREF, so the filter needs no long settling. The idle pair's plates sit
* between two open switches, and left free they stop the operating point at tt, so
* they start at the common-mode target as if just sampled.
.ic v(xdut.f)=0.3 v(xdut.xscf.topa)={vcm} v(xdut.xscf.bota)={vcm}

.option method=gear reltol=1e-4
.control
save v(xdut.f) v(vref) v(out)
tran 20n 640u 0 100n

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
wrdata decision.dat v(xdut.f) v(vref) v(out)

* run time of the analyses, for the datasheet
rusage all
.endc
.end
