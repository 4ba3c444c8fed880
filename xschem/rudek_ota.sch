v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rudek_ota.sch    Chopped folded-cascode OTA with CMFB
============================================================} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -500 -900 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -500 -870 0 0 {name=p_vss lab=vss}
C {ipin.sym} -500 -840 0 0 {name=p_gp lab=gp}
C {ipin.sym} -500 -810 0 0 {name=p_gn lab=gn}
C {opin.sym} -500 -780 0 0 {name=p_outp lab=outp}
C {opin.sym} -500 -750 0 0 {name=p_outn lab=outn}
C {iopin.sym} -500 -720 0 0 {name=p_vref lab=vref}
C {ipin.sym} -500 -690 0 0 {name=p_itail lab=itail}
C {ipin.sym} -500 -660 0 0 {name=p_iota lab=iota}
C {ipin.sym} -500 -630 0 0 {name=p_ck1 lab=ck1}
C {ipin.sym} -500 -600 0 0 {name=p_ck2 lab=ck2}
T {input pair and folding sinks} -100 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=1u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=fp}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=itail}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=gp}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=itail}
T {M1 30/1 ng=6: input pair: gm 80 uS at 3.5 uA, 5 um fingers for gm/Id 23} 70 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M2 l=1u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l5 lab=fn}
C {lab_pin.sym} 20 -470 0 1 {name=l6 lab=itail}
C {lab_pin.sym} -20 -440 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 20 -440 0 1 {name=l8 lab=itail}
T {M2 30/1 ng=6: input pair, same as M1} 70 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M3 l=3u w=27u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l9 lab=fp}
C {lab_pin.sym} 20 -250 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 -280 0 0 {name=l11 lab=cmslow}
C {lab_pin.sym} 20 -280 0 1 {name=l12 lab=vss}
T {M3 27/3 ng=18: folding sink, 18 units of 1.5/3 (the CMFB diode M24 is one): 18x the CMFB diode, L 3 um; this density keeps the diode Vgs above its Vdsat at ff_hot} 70 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M4 l=3u w=27u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l13 lab=fn}
C {lab_pin.sym} 20 -90 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 -120 0 0 {name=l15 lab=cmslow}
C {lab_pin.sym} 20 -120 0 1 {name=l16 lab=vss}
T {M4 27/3 ng=18: folding sink, same as M3} 70 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M5 l=3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l17 lab=fp}
C {lab_pin.sym} 20 70 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=l19 lab=cmfb}
C {lab_pin.sym} 20 40 0 1 {name=l20 lab=vss}
T {M5 3/3 ng=2: CMFB fast path, 2 units of 1.5/3: 2x the CMFB diode, L as M3} 70 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M6 l=3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=fn}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=cmfb}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {M6 3/3 ng=2: CMFB sink, same as M5} 70 180 0 0 0.25 0.25 {}
T {output chopper at the NMOS cascode drains} 800 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 920 -570 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 880 -600 0 0 {name=l27 lab=ck1}
C {lab_pin.sym} 920 -600 0 1 {name=l28 lab=vss}
T {M7 4/0.13 ng=1: straight: R_on 1.8 kOhm at 0.45 V at ss_cold, so the cascode keeps its margin} 970 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -440 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -470 0 1 {name=l29 lab=dn}
C {lab_pin.sym} 920 -410 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 880 -440 0 0 {name=l31 lab=ck1}
C {lab_pin.sym} 920 -440 0 1 {name=l32 lab=vss}
T {M8 4/0.13 ng=1: straight, same as M7} 970 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l33 lab=dp}
C {lab_pin.sym} 920 -250 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 880 -280 0 0 {name=l35 lab=ck2}
C {lab_pin.sym} 920 -280 0 1 {name=l36 lab=vss}
T {M9 4/0.13 ng=1: crossed, same as M7} 970 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -120 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l37 lab=dn}
C {lab_pin.sym} 920 -90 0 1 {name=l38 lab=outn}
C {lab_pin.sym} 880 -120 0 0 {name=l39 lab=ck2}
C {lab_pin.sym} 920 -120 0 1 {name=l40 lab=vss}
T {M10 4/0.13 ng=1: crossed, same as M7} 970 -140 0 0 0.25 0.25 {}
T {The cascodes sit inside this chopper, so their Vgs mismatch is chopped too.
At their sources it met the sinks' 3 uS and left 25 uV (1 sigma) at the input.
Gated by ck1 and ck2 directly, so all four are open in the dead time:
overlap would short the outputs. The cascode drains float for those few ns.} 800 -8.0 0 0 0.25 0.25 {}
T {sources, source chopper, cascodes} 1700 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=M11 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 1 {name=l45 lab=da}
C {lab_pin.sym} 1820 -630 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1780 -600 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 1820 -600 0 1 {name=l48 lab=vdd}
T {M11 2/4 ng=2: PMOS source: 1 uA, L 4 um for low gm and noise} 1870 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -440 0 0 {name=M12 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -410 0 1 {name=l49 lab=db}
C {lab_pin.sym} 1820 -470 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1780 -440 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 1820 -440 0 1 {name=l52 lab=vdd}
T {M12 2/4 ng=2: PMOS source, same as M11} 1870 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -280 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -250 0 1 {name=l53 lab=qa}
C {lab_pin.sym} 1820 -310 0 1 {name=l54 lab=da}
C {lab_pin.sym} 1780 -280 0 0 {name=l55 lab=ck2}
C {lab_pin.sym} 1820 -280 0 1 {name=l56 lab=vdd}
T {M13 1/0.13 ng=1: straight: on while ck2 is low} 1870 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -120 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -90 0 1 {name=l57 lab=qb}
C {lab_pin.sym} 1820 -150 0 1 {name=l58 lab=db}
C {lab_pin.sym} 1780 -120 0 0 {name=l59 lab=ck2}
C {lab_pin.sym} 1820 -120 0 1 {name=l60 lab=vdd}
T {M14 1/0.13 ng=1: straight, same as M13} 1870 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 40 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l61 lab=qb}
C {lab_pin.sym} 1820 10 0 1 {name=l62 lab=da}
C {lab_pin.sym} 1780 40 0 0 {name=l63 lab=ck1}
C {lab_pin.sym} 1820 40 0 1 {name=l64 lab=vdd}
T {M15 1/0.13 ng=1: crossed: on while ck1 is low} 1870 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l65 lab=qa}
C {lab_pin.sym} 1820 170 0 1 {name=l66 lab=db}
C {lab_pin.sym} 1780 200 0 0 {name=l67 lab=ck1}
C {lab_pin.sym} 1820 200 0 1 {name=l68 lab=vdd}
T {M16 1/0.13 ng=1: crossed, same as M15} 1870 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 360 0 0 {name=M17 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 1820 330 0 1 {name=l70 lab=qa}
C {lab_pin.sym} 1780 360 0 0 {name=l71 lab=vbpc}
C {lab_pin.sym} 1820 360 0 1 {name=l72 lab=vdd}
T {M17 16/4 ng=2: PMOS cascode: 1 uA, low Vdsat, 64 um2 because its Vgs mismatch meets the sources' output conductance unchopped} 1870 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=M18 l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 550 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 1820 490 0 1 {name=l74 lab=qb}
C {lab_pin.sym} 1780 520 0 0 {name=l75 lab=vbpc}
C {lab_pin.sym} 1820 520 0 1 {name=l76 lab=vdd}
T {M18 16/4 ng=2: PMOS cascode, same as M17} 1870 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 680 0 0 {name=M19 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 650 0 1 {name=l77 lab=dp}
C {lab_pin.sym} 1820 710 0 1 {name=l78 lab=fp}
C {lab_pin.sym} 1780 680 0 0 {name=l79 lab=vbnc}
C {lab_pin.sym} 1820 680 0 1 {name=l80 lab=vss}
T {M19 32/2 ng=8: NMOS cascode: 1 uA, weak inversion for low Vdsat at 0.30 V out, L 2 um for Rout} 1870 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 840 0 0 {name=M20 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 1 {name=l81 lab=dn}
C {lab_pin.sym} 1820 870 0 1 {name=l82 lab=fn}
C {lab_pin.sym} 1780 840 0 0 {name=l83 lab=vbnc}
C {lab_pin.sym} 1820 840 0 1 {name=l84 lab=vss}
T {M20 32/2 ng=8: NMOS cascode, same as M19} 1870 820 0 0 0.25 0.25 {}
T {load and CM sense} 2600 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 2700 -600 0 0 {name=R1[20:0] w=0.5e-6 l=24.143e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -630 0 1 {name=l85 lab=outp,r1x[19:0]}
C {lab_pin.sym} 2700 -570 0 1 {name=l86 lab=r1x[19:0],cm}
T {R1 21 x 0.5/24.143 in series (507 um, unit segment of the load array): R/2 = 1.50 MOhm: 1.4% over 500 um makes up the switched cascode drains at ff_hot, centre tap is the CM sense} 2750 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2700 -440 0 0 {name=R2[20:0] w=0.5e-6 l=24.143e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -470 0 1 {name=l87 lab=cm,r2x[19:0]}
C {lab_pin.sym} 2700 -410 0 1 {name=l88 lab=r2x[19:0],outn}
T {R2 21 x 0.5/24.143 in series: R/2, same as R1, interleaved with it} 2750 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -280 0 0 {name=C1 model=cap_cmim w=39.8e-6 l=39.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -310 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 2700 -250 0 1 {name=l90 lab=outn}
T {C1 39.8x39.8: 2.4 pF: differential pole 20 kHz at tt} 2750 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -120 0 0 {name=C2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -150 0 1 {name=l91 lab=outp}
C {lab_pin.sym} 2700 -90 0 1 {name=l92 lab=vss}
T {C2 18.2x18.2: 0.5 pF CM load, CMFB dominant pole} 2750 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 40 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 10 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 2700 70 0 1 {name=l94 lab=vss}
T {C3 18.2x18.2: 0.5 pF CM load, same as C2} 2750 20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 200 0 0 {name=C4 model=cap_cmim w=12.8e-6 l=12.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 170 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 2700 230 0 1 {name=l96 lab=cm}
T {C4 12.8x12.8: 0.25 pF across R1, cancels the centre-tap pole} 2750 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 360 0 0 {name=C5 model=cap_cmim w=12.8e-6 l=12.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 330 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 2700 390 0 1 {name=l98 lab=cm}
T {C5 12.8x12.8: 0.25 pF across R2, same as C4} 2750 340 0 0 0.25 0.25 {}
T {CMFB and bias from iota} 3500 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=M21 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -570 0 1 {name=l99 lab=ct}
C {lab_pin.sym} 3620 -630 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 3580 -600 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 3620 -600 0 1 {name=l102 lab=vdd}
T {M21 2/4 ng=2: CMFB tail: 1 uA, 2x the bias unit} 3670 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -440 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -410 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 3620 -470 0 1 {name=l104 lab=ct}
C {lab_pin.sym} 3580 -440 0 0 {name=l105 lab=cm}
C {lab_pin.sym} 3620 -440 0 1 {name=l106 lab=ct}
T {M22 4/1 ng=1: CMFB pair: 0.5 uA, sets the loop gm, senses the divided centre tap} 3670 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -280 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -250 0 1 {name=l107 lab=cmfb}
C {lab_pin.sym} 3620 -310 0 1 {name=l108 lab=ct}
C {lab_pin.sym} 3580 -280 0 0 {name=l109 lab=vref}
C {lab_pin.sym} 3620 -280 0 1 {name=l110 lab=ct}
T {M23 4/1 ng=1: CMFB pair, same as M22, gate at VREF: no current into the pin} 3670 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -120 0 0 {name=M24 l=3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -150 0 1 {name=l111 lab=cmfb}
C {lab_pin.sym} 3620 -90 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 3580 -120 0 0 {name=l113 lab=cmfb}
C {lab_pin.sym} 3620 -120 0 1 {name=l114 lab=vss}
T {M24 1.5/3 ng=1: CMFB diode: 0.25 uA at balance after the bleed, 1/20 of the sinks} 3670 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 40 0 0 {name=M25 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 70 0 1 {name=l115 lab=vbx}
C {lab_pin.sym} 3620 10 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 3580 40 0 0 {name=l117 lab=vbp}
C {lab_pin.sym} 3620 40 0 1 {name=l118 lab=vdd}
T {M25 1/4 ng=1: 0.5 uA into the cascode bias foot, lets M33 stay short} 3670 20 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3600 1480 0 0 {name=R4[41:0] w=0.5e-6 l=24.143e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1450 0 1 {name=l121 lab=cmfb,r4x[40:0]}
C {lab_pin.sym} 3600 1510 0 1 {name=l122 lab=r4x[40:0],cmslow}
T {R4 42 x 0.5/24.143 in series (1014 um): 3 MOhm: slow CMFB path to the folding sinks, corner near 50 kHz for 45 deg at ss_cold} 3650 1460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1640 0 0 {name=C6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1610 0 1 {name=l123 lab=cmslow}
C {lab_pin.sym} 3600 1670 0 1 {name=l124 lab=vss}
T {C6 18.2x18.2: 0.5 pF with the sink gates sets the slow-path corner} 3650 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 360 0 0 {name=M26 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 330 0 1 {name=l125 lab=iota}
C {lab_pin.sym} 3620 390 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 3580 360 0 0 {name=l127 lab=iota}
C {lab_pin.sym} 3620 360 0 1 {name=l128 lab=vss}
T {M26 4/4 ng=1: iota diode: 1 uA, L 4 um like the sinks} 3670 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 520 0 0 {name=M27 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 490 0 1 {name=l129 lab=vbp}
C {lab_pin.sym} 3620 550 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 3580 520 0 0 {name=l131 lab=iota}
C {lab_pin.sym} 3620 520 0 1 {name=l132 lab=vss}
T {M27 2/4 ng=1: 0.5 uA for the PMOS bias diode} 3670 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 680 0 0 {name=M28 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 710 0 1 {name=l133 lab=vbp}
C {lab_pin.sym} 3620 650 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 3580 680 0 0 {name=l135 lab=vbp}
C {lab_pin.sym} 3620 680 0 1 {name=l136 lab=vdd}
T {M28 1/4 ng=1: PMOS bias diode: 0.5 uA unit, L 4 um} 3670 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 840 0 0 {name=M29 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 810 0 1 {name=l137 lab=vbpc}
C {lab_pin.sym} 3620 870 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 3580 840 0 0 {name=l139 lab=iota}
C {lab_pin.sym} 3620 840 0 1 {name=l140 lab=vss}
T {M29 1/4 ng=1: 0.25 uA for the PMOS cascode bias} 3670 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1000 0 0 {name=M30 l=20u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1030 0 1 {name=l141 lab=vbpc}
C {lab_pin.sym} 3620 970 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 3580 1000 0 0 {name=l143 lab=vbpc}
C {lab_pin.sym} 3620 1000 0 1 {name=l144 lab=vdd}
T {M30 0.7/20 ng=1: PMOS cascode bias: M17 saturated at ff_hot and M11 at ss_cold} 3670 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1160 0 0 {name=M31 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1190 0 1 {name=l145 lab=vbnc}
C {lab_pin.sym} 3620 1130 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 3580 1160 0 0 {name=l147 lab=vbp}
C {lab_pin.sym} 3620 1160 0 1 {name=l148 lab=vdd}
T {M31 1/8 ng=1: 0.25 uA into the cascode bias replica} 3670 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1320 0 0 {name=M32 l=2u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1290 0 1 {name=l149 lab=vbnc}
C {lab_pin.sym} 3620 1350 0 1 {name=l150 lab=vbx}
C {lab_pin.sym} 3580 1320 0 0 {name=l151 lab=vbnc}
C {lab_pin.sym} 3620 1320 0 1 {name=l152 lab=vss}
T {M32 1/2 ng=1: cascode replica at 8x the M19 density: puts the folding-node room at ff_hot on M3, whose Vdsat rises with code} 3670 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1960 0 0 {name=M33 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1930 0 1 {name=l153 lab=vbx}
C {lab_pin.sym} 3620 1990 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 3580 1960 0 0 {name=l155 lab=vbnc}
C {lab_pin.sym} 3620 1960 0 1 {name=l156 lab=vss}
T {M33 1/1 ng=1: cascode bias foot in triode, tracks the sink Vdsat over corners} 3670 1940 0 0 0.25 0.25 {}
T {common-mode sense divider and CMFB bleed} 3500 2300 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 3600 2400 0 0 {name=R6[15:0] w=0.5e-6 l=24.143e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 2370 0 1 {name=l157 lab=cm,r6x[14:0]}
C {lab_pin.sym} 3600 2430 0 1 {name=l158 lab=r6x[14:0],cmd}
T {R6 16 x 0.5/24.143 in series (386.3 um, 16/21 of R1): R6 and R7 hold the centre tap at 0.75 of the output CM, so the outputs sit near VREF + 92 mV and M19 stays saturated at code 0 at ff_hot} 3650 2380 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3600 2560 0 0 {name=R7[15:0] w=0.5e-6 l=24.143e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 2530 0 1 {name=l159 lab=cmd,r7x[14:0]}
C {lab_pin.sym} 3600 2590 0 1 {name=l160 lab=r7x[14:0],vss}
T {R7 16 x 0.5/24.143 in series: same as R6} 3650 2540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2720 0 0 {name=M34 l=3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2690 0 1 {name=l161 lab=cmfb}
C {lab_pin.sym} 3580 2720 0 0 {name=l162 lab=vbl}
C {lab_pin.sym} 3620 2750 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3620 2720 0 1 {name=l164 lab=vss}
T {M34 1.5/3 ng=1: 0.25 uA bleed: the pair runs at twice the diode current, halving the CM shift with code} 3660 2700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2880 0 0 {name=M36 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2850 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 3580 2880 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} 3620 2910 0 1 {name=l167 lab=vbl}
C {lab_pin.sym} 3620 2880 0 1 {name=l168 lab=vdd}
T {M36 1/8 ng=1: 0.25 uA into the bleed diode} 3660 2860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 3040 0 0 {name=M35 l=3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3010 0 1 {name=l169 lab=vbl}
C {lab_pin.sym} 3580 3040 0 0 {name=l170 lab=vbl}
C {lab_pin.sym} 3620 3070 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3620 3040 0 1 {name=l172 lab=vss}
T {M35 1.5/3 ng=1: bleed diode, matches M34} 3660 3020 0 0 0.25 0.25 {}
