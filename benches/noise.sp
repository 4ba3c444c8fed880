* ============================================================================
* noise.sp    Input-referred noise estimate, choppers held
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies
vsupply  supply  0      {vdd}
xrail    supply  vdd    vss     host_rail

* bath reference; the electrode resistors are noiseless so that the figure is the channel's own
vref     refsrc  0      0.3
rref     refsrc  vref   1k
cref     vref    0      100n
velp     elpsrc  vref   dc 0 ac 1
veln     elnsrc  vref   dc 0
relp     elpsrc  elp    20k noisy=0
reln     elnsrc  eln    20k noisy=0

* clock held high: every chopper straight
vramp    rampsrc refsrc  0.15
rramp    rampsrc ramp   1k
vclk     clksrc  0      {vdd}
rclk     clksrc  clk    1k
xcode    vdd vss t0 t1 t2 t3 t4 half cal en  host_code code=16

* pair select held, as the logic holds it with the clock stopped
vsel     selsrc  0      {vdd}
xds1     selsrc  sel1   vdd vss  drive
xds2     selsrc  sel2   vdd vss  drive

xdut vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk rudek_core
cout out vss 10f

.control
* ngspice has no periodic noise analysis: the white floor near the chopping frequency,
* where flicker noise is gone, stands for the chopped channel's in-band density.
* This is an estimate.
noise v(xdut.outp, xdut.outn) velp lin 1 250k 250k
setplot noise1
let floor = inoise_spectrum
let vn_white_nv = floor * 1e9
let vn_uvrms = floor * sqrt(5k - 1) * 1e6
echo "vn_white_nv = $&vn_white_nv"
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
