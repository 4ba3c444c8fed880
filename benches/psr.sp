* ============================================================================
* psr.sp    Input-referred supply rejection at 1 kHz, choppers held
* ============================================================================
.include spice/rudek.spice
.include benches/lib/drive.spice

* supplies
vsupply  supply  0      dc {vdd} ac 0
xrail    supply  vdd    vss     host_rail

* bath reference and electrodes
vref     refsrc  0      0.3
rref     refsrc  vref   1k
cref     vref    0      100n
velp     elpsrc  vref   dc 0 ac 1
veln     elnsrc  vref   dc 0
relp     elpsrc  elp    20k
reln     elnsrc  eln    20k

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
* differential gain
ac lin 1 1k 1k
let signal = mag(v(xdut.outp) - v(xdut.outn))

* supply to output
alter @velp[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1k 1k
let supply = mag(v(xdut.outp) - v(xdut.outn))

let psr_db = db(ac1.signal / supply)
let gain_1k = ac1.signal
echo "psr_db = $&psr_db"
echo "gain_1k = $&gain_1k"
.endc
.end
