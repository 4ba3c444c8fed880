* ============================================================================
* rudek_logic.spice    Search logic co-simulated, kit output buffers
* ============================================================================

* ----------------------------------------------------------------------------
* Trim search with the filter pair select
* ----------------------------------------------------------------------------
.subckt rudek_logic vdd vss fclk rst_n comp cal t0 t1 t2 t3 t4 half done err sel1 sel2

* inputs at mid-supply
ain    [fclk rst_n comp] [fclk_d rst_n_d comp_d] logic_in

* search logic, verilated; sign-off replaces $ROOT, plain ngspice does not
alogic [fclk_d rst_n_d comp_d]
+      [cal_d t4_d t3_d t2_d t1_d t0_d half_d done_d err_d sel1_d sel2_d] logic_cal
.model logic_cal d_cosim simulation="$ROOT/build/rtl/rudek_cal.so"

* outputs as cell-like edges
aout   [cal_d t4_d t3_d t2_d t1_d t0_d half_d done_d err_d sel1_d sel2_d]
+      [cal_a t4_a t3_a t2_a t1_a t0_a half_a done_a err_a sel1_a sel2_a] logic_out

* kit buffers drive the pins
xcal   cal   cal_a   vdd vss sg13g2_buf_2
xt0    t0    t0_a    vdd vss sg13g2_buf_2
xt1    t1    t1_a    vdd vss sg13g2_buf_2
xt2    t2    t2_a    vdd vss sg13g2_buf_2
xt3    t3    t3_a    vdd vss sg13g2_buf_2
xt4    t4    t4_a    vdd vss sg13g2_buf_2
xhalf  half  half_a  vdd vss sg13g2_buf_2
xdone  done  done_a  vdd vss sg13g2_buf_2
xerr   err   err_a   vdd vss sg13g2_buf_2
xsel1  sel1  sel1_a  vdd vss sg13g2_buf_2
xsel2  sel2  sel2_a  vdd vss sg13g2_buf_2

.ends rudek_logic

* ----------------------------------------------------------------------------
* Filter pair select alone, for the clock-phase bench
* ----------------------------------------------------------------------------
.subckt rudek_select vdd vss fclk rst_n sel1 sel2

ain    [fclk rst_n] [fclk_d rst_n_d] logic_in
alogic [fclk_d rst_n_d] [sel1_d sel2_d] logic_sel
.model logic_sel d_cosim simulation="$ROOT/build/rtl/rudek_sel.so"
aout   [sel1_d sel2_d] [sel1_a sel2_a] logic_out

xsel1  sel1  sel1_a  vdd vss sg13g2_buf_2
xsel2  sel2  sel2_a  vdd vss sg13g2_buf_2

.ends rudek_select

* ----------------------------------------------------------------------------
* Bridges
* ----------------------------------------------------------------------------
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
