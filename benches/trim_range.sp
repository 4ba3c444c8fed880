* ============================================================================
* trim_range.sp    OTA gain against trim code, choppers held
* ============================================================================
.include benches/lib/drive.spice

* supplies
vsupply  supply  0       {vdd}
rvdd     supply  vdd     2
rvss     vss     0       2

* bath reference and electrodes
vref     refsrc  0       0.3
rref     refsrc  vref    1k
cref     vref    0       100n
velp     elpsrc  vref    dc 0  ac 0.5
veln     elnsrc  vref    dc 0  ac -0.5
relp     elpsrc  elp     20k
reln     elnsrc  eln     20k

* choppers held straight
vhigh    high    0       {vdd}
xdck1    high    ck1     vdd vss  drive
xdck2    0       ck2     vdd vss  drive
xdci1    high    ci1     vdd vss  drive
xdci2    0       ci2     vdd vss  drive

* code 16, bit levels through kit buffers as the logic drives them
.csparam logic_high={vdd}
vb0      b0      0       0
vb1      b1      0       0
vb2      b2      0       0
vb3      b3      0       0
vb4      b4      0       {vdd}
vbh      bh      0       0
xd0      b0      t0      vdd vss  drive
xd1      b1      t1      vdd vss  drive
xd2      b2      t2      vdd vss  drive
xd3      b3      t3      vdd vss  drive
xd4      b4      t4      vdd vss  drive
xdh      bh      half    vdd vss  drive

* trim, comparator bias into a diode as the comparator takes it
xtrim    vdd vss t0 t1 t2 t3 t4 half itailsrc iota icomp  rudek_trim
vmtail   itailsrc itail  0
xmcomp   icomp icomp vss vss  sg13_lv_nmos w=1u l=2u ng=1

* OTA
xchop    elp eln gp gn ci1 ci2 vss  rudek_chop
xota     vdd vss gp gn outp outn vref itail iota ck1 ck2  rudek_ota

* differential test current for the output resistance
iout     outn    outp    dc 0  ac 0

* one load segment apart, for R_load in the gain terms: the load's segments sit in a
* bus instance that ngspice can't probe
vunit    unit    0       0.1
xunit    unit    0       0    rhigh  w=0.5e-6 l=24.143e-6 m=1 b=0

.control
* gain terms at code 16: gm*R_b, load over R_b, output and folding shares
op
let tail_c16_ua = 1e6 * i(vmtail)
set tail_c16_ua = "$&tail_c16_ua"
ac lin 1 1 1
let gain_ac    = mag(v(outp) - v(outn)) / mag(v(gp) - v(gn))
let gm_pair    = @n.xota.xm1.nsg13_lv_pmos[gm]
let r_left     = @n.xtrim.xrb1.nr1[r_dc] + @n.xtrim.xrb2.nr1[r_dc]
let r_right    = @n.xtrim.xrb3.nr1[r_dc] + @n.xtrim.xrb4.nr1[r_dc]
let r_b        = r_left * r_right / (r_left + r_right)
let r_load     = 42 * @n.xunit.nr1[r_dc]
let gm_rb      = gm_pair * r_b
let load_ratio = r_load / (2 * r_b)
set gain_ac    = "$&gain_ac"
set gm_rb      = "$&gm_rb"
set load_ratio = "$&load_ratio"
set gm_pair    = "$&gm_pair"
set r_load     = "$&r_load"
alter velp ac = 0
alter veln ac = 0
alter iout ac = 1
ac lin 1 1 1
let z_diff      = mag(v(outp) - v(outn))
let rout_share  = z_diff / $r_load
let fold_share  = $gain_ac / ($gm_pair * z_diff / 2)
set rout_share  = "$&rout_share"
set fold_share  = "$&fold_share"

* Gain at every code from the 1.5 mV calibration step both ways, each code its own
* operating point. A sweep of one decoded code voltage carries the solution across every
* carry, and ngspice's source stepping stalls where the scaled code crosses a decoder
* step; bit sources at supply levels scale with the supplies instead.
setplot const
let gain = vector(32)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level0 = logic_high * ($k - 2 * floor($k / 2))
  let level1 = logic_high * (floor($k / 2)  - 2 * floor($k / 4))
  let level2 = logic_high * (floor($k / 4)  - 2 * floor($k / 8))
  let level3 = logic_high * (floor($k / 8)  - 2 * floor($k / 16))
  let level4 = logic_high * (floor($k / 16) - 2 * floor($k / 32))
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  alter vb4 dc = $&level4
  alter velp dc = 0.75m
  alter veln dc = -0.75m
  op
  let vout = v(outp) - v(outn)
  let vin  = v(gp) - v(gn)
  set plotplus = $curplot
  alter velp dc = -0.75m
  alter veln dc = 0.75m
  op
  let gain[$k] = ({$plotplus}.vout - v(outp) + v(outn)) / ({$plotplus}.vin - v(gp) + v(gn))
  destroy $curplot
  destroy $plotplus
end

* Fractional code at 100 V/V, first crossing, extrapolated past either end. The channel
* reads 1.3% below the held OTA (filter bench at code 16, tt), from chopping and the
* filter's charge sharing, so the search stops where the held gain is 101.3 V/V.
let target = 101.3
if gain[0] > target
  let code_100 = (target - gain[0]) / (gain[1] - gain[0])
else
  let code_100 = 31 + (target - gain[31]) / (gain[31] - gain[30])
  set found = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    if $found = 0
      let below = gain[$k]
      let above = gain[$k + 1]
      if (below <= target) & (above > target)
        let code_100 = $k + (target - below) / (above - below)
        set found = 1
      end
    end
  end
end

let gain_c0  = gain[0]
let gain_c16 = gain[16]
let gain_c31 = gain[31]

* figures
echo "code_100 = $&code_100"
echo "gain_c0 = $&gain_c0"
echo "gain_c16 = $&gain_c16"
echo "gain_c31 = $&gain_c31"
echo "tail_c16_ua = $tail_c16_ua"
echo "gm_rb = $gm_rb"
echo "load_ratio = $load_ratio"
echo "rout_share = $rout_share"
echo "fold_share = $fold_share"
rusage all
.endc
.end
