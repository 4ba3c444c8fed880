* ============================================================================
* rudek.spice    Rudek channel top level
* ============================================================================

* ----------------------------------------------------------------------------
* Analog channel, trim code and calibration from outside
* ----------------------------------------------------------------------------
.subckt rudek_core vdd vss elp eln vref ramp clk cal en t0 t1 t2 t3 t4 half sel1 sel2 out fclk

* clock phases
xclk   vdd vss clk cal sel1 sel2 ck1 ck2 ci1 ci2 p1 p2 p3 p4 fclk  rudek_clk

* front end
xchop  elp eln gp gn ci1 ci2 vss                          rudek_chop
xinj   vdd vss gp gn ramp vref cal ck1 ck2                rudek_inj
xota   vdd vss gp gn outp outn vref itail iota ck1 ck2    rudek_ota
xtrim  vdd vss t0 t1 t2 t3 t4 half itail iota icomp       rudek_trim

* filter and comparator
xscf   vdd vss outp outn vref f p1 p2 p3 p4               rudek_scf
xen    compen en cal vdd vss                              sg13g2_or2_1
xcomp  vdd vss f ramp compen icomp out                    rudek_comp


* estimated wire loads of the blocks not drawn yet; the drawn OTA, trim DAC and
* injector bring their own wiring from the layout
xwf    f      vss  cparasitic  c=10f
xwic   icomp  vss  cparasitic  c=10f
xwck1  ck1    vss  cparasitic  c=20f
xwck2  ck2    vss  cparasitic  c=20f
xwci1  ci1    vss  cparasitic  c=10f
xwci2  ci2    vss  cparasitic  c=10f
xwp1   p1     vss  cparasitic  c=10f
xwp2   p2     vss  cparasitic  c=10f
xwp3   p3     vss  cparasitic  c=10f
xwp4   p4     vss  cparasitic  c=10f
xwcal  cal    vss  cparasitic  c=20f
xws1   sel1   vss  cparasitic  c=10f
xws2   sel2   vss  cparasitic  c=10f
xwce   compen vss  cparasitic  c=5f
xwrp   ramp   vss  cparasitic  c=20f
xwvr   vref   vss  cparasitic  c=20f
.ends rudek_core

* ----------------------------------------------------------------------------
* Whole channel with its search logic
* ----------------------------------------------------------------------------
.subckt rudek vdd vss elp eln vref ramp clk rst_n en out done err trim0 trim1 trim2 trim3 trim4
xcore  vdd vss elp eln vref ramp clk cal en trim0 trim1 trim2 trim3 trim4 half sel1 sel2 out fclk
+      rudek_core
xlogic vdd vss fclk rst_n out cal trim0 trim1 trim2 trim3 trim4 half done err sel1 sel2
+      rudek_logic
xwfc   fclk   vss  cparasitic  c=10f
xwhf   half   vss  cparasitic  c=10f
.ends rudek
