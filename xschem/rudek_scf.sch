v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
rudek_scf.sch    Switched-capacitor low-pass to F
============================================================================} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -380 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -560 0 0 {name=p3 lab=outp}
C {ipin.sym} -380 -540 0 0 {name=p4 lab=outn}
C {ipin.sym} -380 -520 0 0 {name=p5 lab=vref}
C {opin.sym} -380 -500 0 0 {name=p6 lab=f}
C {ipin.sym} -380 -480 0 0 {name=p7 lab=p1}
C {ipin.sym} -380 -460 0 0 {name=p8 lab=p2}
C {ipin.sym} -380 -440 0 0 {name=p9 lab=p3}
C {ipin.sym} -380 -420 0 0 {name=p10 lab=p4}
T {Four flying C2 in two sets. Set a samples outp - outn in p1 and p2 (both halves of an even
period) and transfers to F against VREF in p3 or p4, set b the other way round, so each transfer
carries the two chopper halves together and the offset square wave cancels inside it.
Top plates (c0) face the F side: their sampling level is the output common mode, VREF + 75 mV.} -400 -380 0 0 0.25 0.25 {}
T {transfer phases} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -240 -160 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -300 -180 0 0 {name=l1 lab=p3}
C {lab_pin.sym} -300 -140 0 0 {name=l2 lab=p4}
C {lab_pin.sym} -180 -160 0 1 {name=l3 lab=xfera}
T {set a transfers in the odd period; the gap at the p3-p4 dead time is harmless} -160 -190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -240 -60 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -300 -80 0 0 {name=l4 lab=p1}
C {lab_pin.sym} -300 -40 0 0 {name=l5 lab=p2}
C {lab_pin.sym} -180 -60 0 1 {name=l6 lab=xferb}
T {set b transfers in the even period} -160 -90 0 0 0.2 0.2 {}
T {C2a: samples in p1, transfers with xfera} -400 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 80 0 0 {name=C1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 50 0 0 {name=l7 lab=topa}
C {lab_pin.sym} -300 110 0 0 {name=l8 lab=bota}
T {250 fF: 8 MOhm switched, kT/C 0.13 mV} -280 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 80 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 50 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -80 80 0 0 {name=l10 lab=p1}
C {lab_pin.sym} -40 110 0 1 {name=l11 lab=topa}
C {lab_pin.sym} -40 80 0 1 {name=l12 lab=vss}
T {sample top: minimum, F-side junction} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 50 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 140 80 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 180 110 0 1 {name=l15 lab=bota}
C {lab_pin.sym} 180 80 0 1 {name=l16 lab=vss}
T {sample bottom} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 80 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 50 0 1 {name=l17 lab=f}
C {lab_pin.sym} 360 80 0 0 {name=l18 lab=xfera}
C {lab_pin.sym} 400 110 0 1 {name=l19 lab=topa}
C {lab_pin.sym} 400 80 0 1 {name=l20 lab=vss}
T {transfer top: minimum, F-side junction} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l21 lab=vref}
C {lab_pin.sym} 580 80 0 0 {name=l22 lab=xfera}
C {lab_pin.sym} 620 110 0 1 {name=l23 lab=bota}
C {lab_pin.sym} 620 80 0 1 {name=l24 lab=vss}
T {transfer bottom} 640 60 0 0 0.2 0.2 {}
T {C2b: samples in p2, transfers with xfera} -400 220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 280 0 0 {name=C2 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 250 0 0 {name=l25 lab=topb}
C {lab_pin.sym} -300 310 0 0 {name=l26 lab=botb}
T {as C1} -280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 280 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 250 0 1 {name=l27 lab=outp}
C {lab_pin.sym} -80 280 0 0 {name=l28 lab=p2}
C {lab_pin.sym} -40 310 0 1 {name=l29 lab=topb}
C {lab_pin.sym} -40 280 0 1 {name=l30 lab=vss}
T {as M1} -20 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 280 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 140 280 0 0 {name=l32 lab=p2}
C {lab_pin.sym} 180 310 0 1 {name=l33 lab=botb}
C {lab_pin.sym} 180 280 0 1 {name=l34 lab=vss}
T {as M2} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 280 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 250 0 1 {name=l35 lab=f}
C {lab_pin.sym} 360 280 0 0 {name=l36 lab=xfera}
C {lab_pin.sym} 400 310 0 1 {name=l37 lab=topb}
C {lab_pin.sym} 400 280 0 1 {name=l38 lab=vss}
T {as M3} 420 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l39 lab=vref}
C {lab_pin.sym} 580 280 0 0 {name=l40 lab=xfera}
C {lab_pin.sym} 620 310 0 1 {name=l41 lab=botb}
C {lab_pin.sym} 620 280 0 1 {name=l42 lab=vss}
T {as M4} 640 260 0 0 0.2 0.2 {}
T {C2c: samples in p3, transfers with xferb} -400 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 480 0 0 {name=C3 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 450 0 0 {name=l43 lab=topc}
C {lab_pin.sym} -300 510 0 0 {name=l44 lab=botc}
T {as C1} -280 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 480 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 450 0 1 {name=l45 lab=outp}
C {lab_pin.sym} -80 480 0 0 {name=l46 lab=p3}
C {lab_pin.sym} -40 510 0 1 {name=l47 lab=topc}
C {lab_pin.sym} -40 480 0 1 {name=l48 lab=vss}
T {as M1} -20 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 480 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 140 480 0 0 {name=l50 lab=p3}
C {lab_pin.sym} 180 510 0 1 {name=l51 lab=botc}
C {lab_pin.sym} 180 480 0 1 {name=l52 lab=vss}
T {as M2} 200 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 480 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l53 lab=f}
C {lab_pin.sym} 360 480 0 0 {name=l54 lab=xferb}
C {lab_pin.sym} 400 510 0 1 {name=l55 lab=topc}
C {lab_pin.sym} 400 480 0 1 {name=l56 lab=vss}
T {as M3} 420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l57 lab=vref}
C {lab_pin.sym} 580 480 0 0 {name=l58 lab=xferb}
C {lab_pin.sym} 620 510 0 1 {name=l59 lab=botc}
C {lab_pin.sym} 620 480 0 1 {name=l60 lab=vss}
T {as M4} 640 460 0 0 0.2 0.2 {}
T {C2d: samples in p4, transfers with xferb} -400 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 680 0 0 {name=C4 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 650 0 0 {name=l61 lab=topd}
C {lab_pin.sym} -300 710 0 0 {name=l62 lab=botd}
T {as C1} -280 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 680 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 650 0 1 {name=l63 lab=outp}
C {lab_pin.sym} -80 680 0 0 {name=l64 lab=p4}
C {lab_pin.sym} -40 710 0 1 {name=l65 lab=topd}
C {lab_pin.sym} -40 680 0 1 {name=l66 lab=vss}
T {as M1} -20 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 680 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 650 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 140 680 0 0 {name=l68 lab=p4}
C {lab_pin.sym} 180 710 0 1 {name=l69 lab=botd}
C {lab_pin.sym} 180 680 0 1 {name=l70 lab=vss}
T {as M2} 200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 680 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 650 0 1 {name=l71 lab=f}
C {lab_pin.sym} 360 680 0 0 {name=l72 lab=xferb}
C {lab_pin.sym} 400 710 0 1 {name=l73 lab=topd}
C {lab_pin.sym} 400 680 0 1 {name=l74 lab=vss}
T {as M3} 420 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l75 lab=vref}
C {lab_pin.sym} 580 680 0 0 {name=l76 lab=xferb}
C {lab_pin.sym} 620 710 0 1 {name=l77 lab=botd}
C {lab_pin.sym} 620 680 0 1 {name=l78 lab=vss}
T {as M4} 640 660 0 0 0.2 0.2 {}
T {output hold against VREF} -400 820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 880 0 0 {name=C5 model=cap_cmim w=21.55e-6 l=21.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 850 0 0 {name=l79 lab=f}
C {lab_pin.sym} -300 910 0 0 {name=l80 lab=vref}
T {C3 0.7 pF: tau at most 32 us at ss_cold (5.5 of them in a 44-cycle window) from R*C1 + (R + 1/(2 fchop C2))*C3 plus a period of delay;
its bottom plate on VREF, so F follows VREF and ignores VSS bounce} -280 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -220 160 0 0 {name=C6 model=cparasitic C=3.75f spiceprefix=X}
C {lab_pin.sym} -220 130 0 0 {name=l81 lab=topa}
C {lab_pin.sym} -220 190 0 0 {name=l82 lab=vss}
T {top plate to VSS, 1.5% of C2: estimate until layout extraction replaces it} -200 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -220 360 0 0 {name=C7 model=cparasitic C=3.75f spiceprefix=X}
C {lab_pin.sym} -220 330 0 0 {name=l83 lab=topb}
C {lab_pin.sym} -220 390 0 0 {name=l84 lab=vss}
T {as C6} -200 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -220 560 0 0 {name=C8 model=cparasitic C=3.75f spiceprefix=X}
C {lab_pin.sym} -220 530 0 0 {name=l85 lab=topc}
C {lab_pin.sym} -220 590 0 0 {name=l86 lab=vss}
T {as C6} -200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -220 760 0 0 {name=C9 model=cparasitic C=3.75f spiceprefix=X}
C {lab_pin.sym} -220 730 0 0 {name=l87 lab=topd}
C {lab_pin.sym} -220 790 0 0 {name=l88 lab=vss}
T {as C6} -200 750 0 0 0.2 0.2 {}
