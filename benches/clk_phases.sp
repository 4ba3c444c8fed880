* ============================================================================
* clk_phases.sp    Dead times and current of the clock phases
* ============================================================================

.include spice/rudek_logic.spice
.include benches/lib/drive.spice

* supply
vsup   vsup  0     {vdd}
rsup   vsup  vdd   2
vgnd   vss   0     0

* clock and cal, 5 ns edges through 1 kOhm, clock edges off the d_cosim breakpoints
vclk   clks  0     pulse(0 {vdd} 1.3003u 5n 5n 1.995u 4u)
rclk   clks  clk   1k
vcal   cals  0     pulse(0 {vdd} 17u 5n 5n 10u 20u)
rcal   cals  cal   1k

* pair select from the search logic's own flops and buffers
xsel   vdd vss fclk sel1 sel2  host_logic_select

xdut   vdd vss clk cal sel1 sel2 ck1 ck2 ci1 ci2 p1 p2 p3 p4 fclk rudek_clk

* switch bias level
vsw    sw    0     0.3

* ck1 and ck2: 8 switch gates each, wire as one long gate
xmk1   sw ck1 sw vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4
xmk1p  sw ck1 sw vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
xwk1   vss ck1 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xmk2   sw ck2 sw vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4
xmk2p  sw ck2 sw vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
xwk2   vss ck2 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1

* ci1 and ci2: input chopper, 4 NMOS gates
xmi1   sw ci1 sw vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4
xwi1   vss ci1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmi2   sw ci2 sw vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4
xwi2   vss ci2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* p1 to p4: filter switches, 3 NMOS gates
xmp1   sw p1 sw vss sg13_lv_nmos w=1u l=0.13u ng=1 m=3
xwp1   vss p1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmp2   sw p2 sw vss sg13_lv_nmos w=1u l=0.13u ng=1 m=3
xwp2   vss p2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmp3   sw p3 sw vss sg13_lv_nmos w=1u l=0.13u ng=1 m=3
xwp3   vss p3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmp4   sw p4 sw vss sg13_lv_nmos w=1u l=0.13u ng=1 m=3
xwp4   vss p4 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* fclk: logic flop clock inputs
xwf    vss fclk vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1

.save v(vsup) v(ck1) v(ck2) v(p1) v(p2) v(p3) v(p4) v(ci1) v(ci2) v(cal) v(sel1) v(sel2) i(vsup)
.option method=trap reltol=1e-4 trtol=1
.tran 20n 25u 0 100n

.control
run
if time[length(time) - 1] lt 24.9u
  echo "transient stopped early"
  quit 1
end
let h = v(vsup)[0] / 2

* dead time: time all phases of a group sit low, less time two sit high
let ck_low  = (v(ck1) lt h) and (v(ck2) lt h)
let ck_high = (v(ck1) gt h) and (v(ck2) gt h)
let p_low   = (v(p1) lt h) and (v(p2) lt h) and (v(p3) lt h) and (v(p4) lt h)
let p_high  = ((v(p1) gt h) and (v(p2) gt h)) or ((v(p2) gt h) and (v(p3) gt h)) or ((v(p3) gt h) and (v(p4) gt h)) or ((v(p4) gt h) and (v(p1) gt h))

* windows of 0.6 us around every clk edge from 5 us to 23 us
let dead_min = 1
let dead_max = -1
let found = 0
let edge = 5.3003u
while edge lt 23.8u
  let t_from = edge - 0.1u
  let t_to   = edge + 0.5u
  meas tran w_ck_low  integ ck_low  from=$&t_from to=$&t_to
  meas tran w_ck_high integ ck_high from=$&t_from to=$&t_to
  meas tran w_p_low   integ p_low   from=$&t_from to=$&t_to
  meas tran w_p_high  integ p_high  from=$&t_from to=$&t_to
  let d_ck = w_ck_low - w_ck_high
  let d_p  = w_p_low - w_p_high
  if d_ck lt dead_min
    let dead_min = d_ck
  end
  if d_p lt dead_min
    let dead_min = d_p
  end
  if d_ck gt dead_max
    let dead_max = d_ck
  end
  if d_p gt dead_max
    let dead_max = d_p
  end
  let found = found + 1
  let edge = edge + 2u
end

* select edges
source benches/lib/sel_edges.ctl

* ci gated off in cal
meas tran ci1_cal max v(ci1) from=18u to=25u
meas tran ci2_cal max v(ci2) from=18u to=25u
meas tran ci1_run max v(ci1) from=5u to=16u

* supply current over one filter cycle
meas tran i_avg avg i(vsup) from=5u to=13u

if found ne 10
  echo "dead-time windows missing"
  quit 1
end
let dead_min_ns = dead_min * 1e9
let dead_max_ns = dead_max * 1e9
let i_clk_ua    = -i_avg * 1e6
let ci_cal_mv   = ci1_cal * 1e3
if ci2_cal gt ci1_cal
  let ci_cal_mv = ci2_cal * 1e3
end
let ci_run_v    = ci1_run
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "i_clk_ua = $&i_clk_ua"
echo "ci_cal_mv = $&ci_cal_mv"
echo "ci_run_v = $&ci_run_v"
.endc
.end
