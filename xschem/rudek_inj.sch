v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
rudek_inj.sch    Calibration step injector
============================================================================} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -380 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -560 0 0 {name=p3 lab=gp}
C {iopin.sym} -380 -540 0 0 {name=p4 lab=gn}
C {ipin.sym} -380 -520 0 0 {name=p5 lab=ramp}
C {ipin.sym} -380 -500 0 0 {name=p6 lab=vref}
C {ipin.sym} -380 -480 0 0 {name=p7 lab=cal}
C {ipin.sym} -380 -460 0 0 {name=p8 lab=ck1}
C {ipin.sym} -380 -440 0 0 {name=p9 lab=ck2}
T {Each side: C_inj from the drive node a to the divider node d, C_div from d to VREF.
d is held at VREF while cal is low, so the gates start the search at the bath level
and follow VREF while it is still settling. While cal is high, d joins the gate and a
swaps between RAMP and VREF with the chopper, p side in ck1, n side in ck2.
C_inj : C_node = 1 : 100 with C_node = C_inj + C_div + gate + switches + wire.
All capacitors are one unit, 7.20 um square (78.9 fF), for a common-centroid array.
The gate, switch and wire load of each side (208 fF at ss_cold, 230 fF at tt, 256 fF
at ff_hot) is three units at the middle of its range, so C_div is 400 - 4 - 3 units.
That load moves with the MOS corner against the MIM corner, so C_node is made 31 pF,
which holds the ratio within 0.15% at the corners; 23 pF gave 0.23%.
Top plates (c0) face d, the high-impedance node; bottom plates face driven nodes.} -100 -620 0 0 0.25 0.25 {}

T {calibration gates} -400 -260 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 -200 0 0 {name=l1 lab=cal}
C {lab_pin.sym} -260 -200 0 1 {name=l2 lab=calb}
T {minimum inverter: drives two switch gates} -240 -230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -300 -100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -360 -120 0 0 {name=l3 lab=ck1}
C {lab_pin.sym} -360 -80 0 0 {name=l4 lab=cal}
C {lab_pin.sym} -240 -100 0 1 {name=l5 lab=drivep}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -100 -100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -160 -120 0 0 {name=l6 lab=ck2}
C {lab_pin.sym} -160 -80 0 0 {name=l7 lab=cal}
C {lab_pin.sym} -40 -100 0 1 {name=l8 lab=driven}
T {RAMP drive gates: a series cal switch would leave a floating node} -400 -150 0 0 0.2 0.2 {}

T {p side} -400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 40 0 0 {name=C1[3:0] model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 10 0 0 {name=l10 lab=dp}
C {lab_pin.sym} -300 70 0 0 {name=l11 lab=ap}
T {C_inj: 4 units, a cross-quad about the array centre} -280 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 40 0 0 {name=C2[392:0] model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 10 0 0 {name=l12 lab=dp}
C {lab_pin.sym} -100 70 0 0 {name=l13 lab=vref}
T {C_div: 393 units (31.0 pF), the load fills 3 more of 400} -80 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l14 lab=dp}
C {lab_pin.sym} 80 40 0 0 {name=l15 lab=calb}
C {lab_pin.sym} 120 70 0 1 {name=l16 lab=vref}
C {lab_pin.sym} 120 40 0 1 {name=l17 lab=vss}
T {reset to VREF: minimum size, leakage only; 0.4 us on 31 pF at ss_cold} 140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l18 lab=gp}
C {lab_pin.sym} 280 40 0 0 {name=l19 lab=cal}
C {lab_pin.sym} 320 70 0 1 {name=l20 lab=dp}
C {lab_pin.sym} 320 40 0 1 {name=l21 lab=vss}
T {connect to gate: minimum size, its junction counts in C_node} 340 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l26 lab=ramp}
C {lab_pin.sym} 280 200 0 0 {name=l27 lab=drivep}
C {lab_pin.sym} 320 230 0 1 {name=l28 lab=ap}
C {lab_pin.sym} 320 200 0 1 {name=l29 lab=vss}
T {RAMP drive in ck1 while cal: settles 316 fF in ns} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l30 lab=ap}
C {lab_pin.sym} 480 200 0 0 {name=l31 lab=ck2}
C {lab_pin.sym} 520 230 0 1 {name=l32 lab=vref}
C {lab_pin.sym} 520 200 0 1 {name=l33 lab=vss}
T {VREF drive in ck2, same size as the RAMP path} 540 180 0 0 0.2 0.2 {}

T {n side: the same, drive phases swapped} -400 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 440 0 0 {name=C3[3:0] model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 410 0 0 {name=l40 lab=dn}
C {lab_pin.sym} -300 470 0 0 {name=l41 lab=an}
T {C_inj, as C1} -280 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 440 0 0 {name=C4[392:0] model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 410 0 0 {name=l42 lab=dn}
C {lab_pin.sym} -100 470 0 0 {name=l43 lab=vref}
T {C_div, as C2} -80 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l44 lab=dn}
C {lab_pin.sym} 80 440 0 0 {name=l45 lab=calb}
C {lab_pin.sym} 120 470 0 1 {name=l46 lab=vref}
C {lab_pin.sym} 120 440 0 1 {name=l47 lab=vss}
T {as M1} 140 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l48 lab=gn}
C {lab_pin.sym} 280 440 0 0 {name=l49 lab=cal}
C {lab_pin.sym} 320 470 0 1 {name=l50 lab=dn}
C {lab_pin.sym} 320 440 0 1 {name=l51 lab=vss}
T {as M2} 340 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l56 lab=ramp}
C {lab_pin.sym} 280 600 0 0 {name=l57 lab=driven}
C {lab_pin.sym} 320 630 0 1 {name=l58 lab=an}
C {lab_pin.sym} 320 600 0 1 {name=l59 lab=vss}
T {RAMP drive in ck2 while cal} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l60 lab=an}
C {lab_pin.sym} 480 600 0 0 {name=l61 lab=ck1}
C {lab_pin.sym} 520 630 0 1 {name=l62 lab=vref}
C {lab_pin.sym} 520 600 0 1 {name=l63 lab=vss}
T {VREF drive in ck1} 540 580 0 0 0.2 0.2 {}
