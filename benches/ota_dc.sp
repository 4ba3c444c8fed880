* ============================================================================
* ota_dc.sp    OTA operating point at the calibration level
* ============================================================================
.include benches/lib/drive.spice

* supplies
vsupply  supply  0       {vdd}
rvdd     supply  vdd     2
rvss     vss     0       2

* bath reference and electrodes at the 1.5 mV calibration step
vref     refsrc  0       0.3
rref     refsrc  vref    1k
cref     vref    0       100n
velp     elpsrc  vref    0.75m
veln     elnsrc  vref    -0.75m
relp     elpsrc  elp     20k
reln     elnsrc  eln     20k

* choppers held straight
vhigh    high    0       {vdd}
xdck1    high    ck1     vdd vss  drive
xdck2    0       ck2     vdd vss  drive
xdci1    high    ci1     vdd vss  drive
xdci2    0       ci2     vdd vss  drive

* trim code through kit buffers as the logic drives them
vcode    code    0       16
bb0      b0      0       v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
bb1      b1      0       v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bb2      b2      0       v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bb3      b3      0       v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bb4      b4      0       v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
vbh      bh      0       0
xd0      b0      t0      vdd vss  drive
xd1      b1      t1      vdd vss  drive
xd2      b2      t2      vdd vss  drive
xd3      b3      t3      vdd vss  drive
xd4      b4      t4      vdd vss  drive
xdh      bh      half    vdd vss  drive

* trim, comparator bias into a diode as the comparator takes it
xtrim    vdd vss t0 t1 t2 t3 t4 half itailsrc iotasrc icomp  rudek_trim
xmcomp   icomp icomp vss vss  sg13_lv_nmos w=1u l=2u ng=1

* OTA with its supply and bias currents metered
vmvdd    vdd     vddota  0
vmtail   itailsrc itail  0
vmiota   iotasrc iota    0
xchop    elp eln gp gn ci1 ci2 vss  rudek_chop
xota     vddota vss gp gn outp outn vref itail iota ck1 ck2  rudek_ota

* The switched-capacitor filter draws no DC current, so the outputs are left open.

.control
* Margins at both end codes and the middle, outputs at CM -+ 75 mV. Code 16 runs last,
* so the operating-point figures below are taken there.
set margin      = 1
set worst       = none
set bias_margin = 1
set bias_worst  = none
foreach code 0 31 16
  alter vcode dc = $code

  * gain from the 1.5 mV step both ways, choppers held
  alter velp dc = 0.75m
  alter veln dc = -0.75m
  op
  let vdiff1   = v(outp) - v(outn)
  let vin1     = v(gp) - v(gn)
  set vdiff1   = "$&vdiff1"
  set vin1     = "$&vin1"
  alter velp dc = -0.75m
  alter veln dc = 0.75m
  op
  let gain_held = ($vdiff1 - (v(outp) - v(outn))) / ($vin1 - (v(gp) - v(gn)))
  set gain_held = "$&gain_held"

  * calibration level: the input that puts the outputs at CM -+ 75 mV
  let vstep    = 0.075 / $gain_held
  set vstep    = "$&vstep"
  foreach side 1 -1
    alter velp dc = {$side * $vstep}
    alter veln dc = {-$side * $vstep}
    op

    * OTA
    let margin = $margin
    foreach d xm1 xm2 xm11 xm12 xm17 xm18 xm21 xm22 xm23 xm25 xm28 xm30 xm31 xm36
      let m = abs(@n.xota.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xota.{$d}.nsg13_lv_pmos[vdss])
      if m < margin
        let margin = m
        set worst = "$d code $code"
      end
    end
    foreach d xm3 xm4 xm5 xm6 xm19 xm20 xm24 xm26 xm27 xm29 xm32 xm34 xm35
      let m = abs(@n.xota.{$d}.nsg13_lv_nmos[vds]) - abs(@n.xota.{$d}.nsg13_lv_nmos[vdss])
      if m < margin
        let margin = m
        set worst = "$d code $code"
      end
    end
    set margin = "$&margin"

    * reference, trim base and bits, sinks and comparator bias
    let margin = $bias_margin
    foreach d xmref1 xmref2 xmpc2 xmdiode xmbase xmbit0 xmbit1 xmbit2 xmbit3 xmbit4 xmhalf xmiota xmpci xmicomp xmpcc xmpnb xmppb
      let m = abs(@n.xtrim.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xtrim.{$d}.nsg13_lv_pmos[vdss])
      if m < margin
        let margin = m
        set bias_worst = "$d code $code"
      end
    end
    foreach d xmref3 xmnc3 xmref4 xmsink1 xmncs1 xmnnb xmnpb
      let m = abs(@n.xtrim.{$d}.nsg13_lv_nmos[vds]) - abs(@n.xtrim.{$d}.nsg13_lv_nmos[vdss])
      if m < margin
        let margin = m
        set bias_worst = "$d code $code"
      end
    end
    set bias_margin = "$&margin"
  end
end
let out_cm_mv      = 500 * (v(outp) + v(outn))
let out_low_mv     = 1000 * v(outp)
let out_diff_mv    = 1000 * (v(outp) - v(outn))
let i_ota_ua       = 1e6 * (i(vmvdd) + i(vmtail) + i(vmiota))
let sat_margin_mv  = 1000 * $margin
let bias_margin_mv = 1000 * $bias_margin

* figures
echo "out_cm_mv = $&out_cm_mv"
echo "out_low_mv = $&out_low_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "sat_margin_mv = $&sat_margin_mv"
echo "sat_worst_device: $worst"
echo "bias_margin_mv = $&bias_margin_mv"
echo "bias_worst_device: $bias_worst"
echo "i_ota_ua = $&i_ota_ua"
echo "gain_held = $gain_held"
.endc
.end
