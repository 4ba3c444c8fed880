* ============================================================================
* gain_supply.sp    Held gain at code 16 at both ends of the supply
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* ----------------------------------------------------------------------------
* One channel on its own rail, choppers held straight, code 16
* ----------------------------------------------------------------------------
* Pin levels follow the copy's own rail, not the corner's vdd.
.subckt rail_copy params: rail=1.2
vrefhost refhost 0      0.3
vsupply  supply  0      {rail}
xrail    supply  vdd    vss     host_rail

* bath reference and electrodes
rref     refhost vref   1k
cref     vref    0      100n
velp     elpsrc  vref   dc 0 ac 1
veln     elnsrc  vref   dc 0
relp     elpsrc  elp    20k
reln     elnsrc  eln    20k

* clock held high, RAMP at the calibration level
vramp    rampsrc refhost 0.15
rramp    rampsrc ramp   1k
vclk     clksrc  0      {rail}
rclk     clksrc  clk    1k

* code 16, half-unit off, CAL and EN low
vlow     low     0      0
vhigh    high    0      {rail}
xd0      low     t0     vdd vss  drive
xd1      low     t1     vdd vss  drive
xd2      low     t2     vdd vss  drive
xd3      low     t3     vdd vss  drive
xd4      high    t4     vdd vss  drive
xdh      low     half   vdd vss  drive
xdc      low     cal    vdd vss  drive
xde      low     en     vdd vss  drive

* pair select held, as the logic holds it with the clock stopped
xds1     high    sel1   vdd vss  drive
xds2     high    sel2   vdd vss  drive

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout     out     vss    10f
.ends rail_copy

* ----------------------------------------------------------------------------
* Both ends of the supply
* ----------------------------------------------------------------------------
xlow     rail_copy  rail=1.08
xhigh    rail_copy  rail=1.32

.option itl1=1000

.control
* the operating point must hold VREF and the output common mode
op
let vref_error = max(abs(v(xlow.vref) - 0.3), abs(v(xhigh.vref) - 0.3))
let cm_low     = (v(xlow.xdut.outp) + v(xlow.xdut.outn)) / 2 - v(xlow.vref)
let cm_high    = (v(xhigh.xdut.outp) + v(xhigh.xdut.outn)) / 2 - v(xhigh.vref)
if (vref_error > 1m) | (abs(cm_low - 0.075) > 0.05) | (abs(cm_high - 0.075) > 0.05)
  echo "gain_supply: false operating point, VREF off by $&vref_error V"
  quit 1
end

ac lin 1 1k 1k
let gain_low    = mag(v(xlow.xdut.outp) - v(xlow.xdut.outn))
let gain_high   = mag(v(xhigh.xdut.outp) - v(xhigh.xdut.outn))
let change_pct  = 100 * (gain_high / gain_low - 1)

* figures
echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"
echo "change_pct = $&change_pct"
.endc
.end
