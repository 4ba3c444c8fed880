* ============================================================================
* cmfb_loop.sp    OTA common-mode feedback loop gain and phase margin
* ============================================================================
.include benches/lib/drive.spice

* supplies
vsupply  supply  0       {vdd}
rvdd     supply  vdd     2
rvss     vss     0       2

* bath reference and electrodes at rest
vref     refsrc  0       0.3
rref     refsrc  vref    1k
cref     vref    0       100n
relp     vref    elp     20k
reln     vref    eln     20k

* choppers held straight, filter sampling the outputs
vhigh    high    0       {vdd}
xdck1    high    ck1     vdd vss  drive
xdck2    0       ck2     vdd vss  drive
xdci1    high    ci1     vdd vss  drive
xdci2    0       ci2     vdd vss  drive
xdp1     high    p1      vdd vss  drive
xdp2     0       p2      vdd vss  drive
xdp3     0       p3      vdd vss  drive
xdp4     0       p4      vdd vss  drive

* trim at the middle code, comparator bias into a diode as the comparator takes it
xcode    vdd vss t0 t1 t2 t3 t4 half cal en  host_code code=16
xtrim    vdd vss t0 t1 t2 t3 t4 half itail iota icomp  rudek_trim
xmcomp   icomp icomp vss vss  sg13_lv_nmos w=1u l=2u ng=1

* OTA with its filter load
xchop    elp eln gp gn ci1 ci2 vss  rudek_chop
xota     vdd vss gp gn outp outn vref itail iota ck1 ck2  rudek_ota
xscf     vdd vss outp outn vref f p1 p2 p3 p4  rudek_scf
xwf      f       vss     cparasitic  c=10f

* common-mode test current into both outputs
iinjp    vss     outp    dc 0 ac 1
iinjn    vss     outn    dc 0 ac 1

* The loop is closed inside the cell, so it is measured with Blackman's impedance formula at the
* output common mode: T = Zdead / Zlive - 1. Shorting the output common mode removes the loop, so
* the short-circuit return ratio is zero. ckill kills the loop for Zdead by grounding the CMFB
* control node for AC only; the operating point is the same in both runs.
ckill    xota.cmfb  vss  1e-18

* The held filter leaves its idle capacitor plates without a DC path.
.option rshunt = 1e12

.control
op
let cm_mv = 500 * (v(outp) + v(outn))
echo "out_cm_mv = $&cm_mv"

* loop alive
ac dec 40 1 1g
let zlive = (v(outp) + v(outn)) / 2
set plotlive = $curplot

* loop dead
alter ckill c = 1
ac dec 40 1 1g
let zdead = (v(outp) + v(outn)) / 2
let t     = zdead / {$plotlive}.zlive - 1
let tmag  = mag(t)
let tdb   = db(t)
let tph   = 180 / pi * cph(t)

* figures
meas ac f_unity when tmag = 1 fall = 1
meas ac ph_unity find tph at = f_unity
meas ac t_dc_db find tdb at = 10
let phase_margin_deg = 180 + ph_unity
let f_unity_mhz      = f_unity / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "f_unity_mhz = $&f_unity_mhz"
echo "loop_gain_dc_db = $&t_dc_db"
.endc
.end
