* ============================================================================
* gate_drift.sp    Input gate drift and tail headroom over a search
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies
vsupply  supply  0      {vdd}
xrail    supply  vdd    vss     host_rail

* bath reference and electrodes, no step
xbath    vref    elp    eln     refhost  host_bath vin=0 tstep=1

* The clock is held low, so the gates float on the injector exactly as during CAL and
* only the gate and junction leakage moves them. The highest code draws the most tail
* current and leaves the least headroom.
vramp    rampsrc refhost  0.15
rramp    rampsrc ramp   1k
vclk     clksrc  0      0
rclk     clksrc  clk    1k
vhigh    high    0      {vdd}
xdsel1   high    sel1   vdd vss  drive
xdsel2   high    sel2   vdd vss  drive
xcode    vdd vss t0 t1 t2 t3 t4 half calnc en  host_code code=31
vcal     calsrc  0      pwl(0 0 5u 0 5.005u {vdd})
xdcal    calsrc  cal    vdd vss  drive

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout  out   vss  10f
cfclk fclk  vss  10f

* The filter's output and the idle pair's plates have no DC path with the clock held,
* and left free they stop the operating point at tt, so they start where they would
* sit in operation.
.ic v(xdut.f)=0.3 v(xdut.xscf.topa)={vcm} v(xdut.xscf.bota)={vcm}

.option method=gear reltol=1e-4
.control
set devices = ( xmbase xmbit0 xmbit1 xmbit2 xmbit3 xmbit4 )
set vecs = ( v(xdut.gp) v(xdut.gn) v(vref) v(xdut.f) )
foreach d $devices
  set vecs = ( $vecs @n.xdut.xtrim.{$d}.nsg13_lv_pmos[vds] @n.xdut.xtrim.{$d}.nsg13_lv_pmos[vdss] )
end
save $vecs
tran 1u 1.42m 0 2u

* A failed operating point falls back to a transient one, which starts VREF low behind
* its 100 nF; such a run stops here instead of printing figures.
let vref_start = v(vref)[0]
let f_start = v(xdut.f)[0]
if abs(vref_start - 0.3) gt 3e-3 or abs(f_start - 0.3) gt 1e-3
  echo "error: VREF $&vref_start V and F $&f_start V at the start, not 0.3 V: the operating point failed"
  quit 1
end

* gate common mode against VREF from the start of CAL to the end of a full search
let cm = (v(xdut.gp) + v(xdut.gn)) / 2 - v(vref)
meas tran cmstart find cm at=15u
meas tran cmend   find cm at=1.415m
let drift_mv = (cmend - cmstart) * 1e3
let cm_end_mv = cmend * 1e3

* least saturation margin of the tail sources (the switches sit in triode)
let start_mv = 1e3
let end_mv = 1e3
set worst = none
foreach d $devices
  let m = abs(@n.xdut.xtrim.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtrim.{$d}.nsg13_lv_pmos[vdss])
  meas tran mstart find m at=15u
  meas tran mend   find m at=1.415m
  if mstart * 1e3 lt start_mv
    let start_mv = mstart * 1e3
  end
  if mend * 1e3 lt end_mv
    let end_mv = mend * 1e3
    set worst = $d
  end
end

echo "drift_mv = $&drift_mv"
echo "cm_end_mv = $&cm_end_mv"
echo "tail_margin_start_mv = $&start_mv"
echo "tail_margin_end_mv = $&end_mv"
echo "worst device: $worst"

* run time of the analyses, for the datasheet
rusage all
.endc
.end
