v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
rudek_trim.sch    Constant-gm reference and 5-bit tail DAC
============================================================================} -400 -960 0 0 0.4 0.4 {}
C {iopin.sym} -380 -840 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -820 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -800 0 0 {name=p3 lab=t0}
C {ipin.sym} -380 -780 0 0 {name=p4 lab=t1}
C {ipin.sym} -380 -760 0 0 {name=p5 lab=t2}
C {ipin.sym} -380 -740 0 0 {name=p6 lab=t3}
C {ipin.sym} -380 -720 0 0 {name=p7 lab=t4}
C {ipin.sym} -380 -700 0 0 {name=p8 lab=half}
C {opin.sym} -380 -680 0 0 {name=p9 lab=itail}
C {opin.sym} -380 -660 0 0 {name=p10 lab=iota}
C {opin.sym} -380 -640 0 0 {name=p11 lab=icomp}
T {constant-gm reference} -60 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MREF1 l=4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {unit diode, 2 fingers of 10/4: weak inversion near the OTA pair's density, gm*R_b set by ln(4)} 60 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -600 0 0 {name=MREF2 l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -630 0 1 {name=l5 lab=rs}
C {lab_pin.sym} 500 -600 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 540 -570 0 1 {name=l7 lab=xr2}
C {lab_pin.sym} 540 -600 0 1 {name=l8 lab=rs}
T {4x the unit, 8 fingers of 10/4, own well so R_b sets n*UT*ln4; 0.33 uA at tt} 580 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1000 -600 0 0 {name=RB1 w=0.5e-6 l=46.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -630 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1000 -570 0 1 {name=l10 lab=rbl}
T {R_b: rhigh like the OTA load, so gm tracks 1/R_b; 46.7 um units set 0.28 uA at tt with K of exactly 4 units} 1060 -620 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1000 -480 0 0 {name=RB2 w=0.5e-6 l=46.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -510 0 1 {name=l163 lab=rbl}
C {lab_pin.sym} 1000 -450 0 1 {name=l164 lab=rs}
T {R_b in four units: same value, 4x the area for matching} 1060 -500 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1300 -600 0 0 {name=RB3 w=0.5e-6 l=46.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -630 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1300 -570 0 1 {name=l166 lab=rbr}
T {R_b unit, parallel leg} 1360 -620 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1300 -480 0 0 {name=RB4 w=0.5e-6 l=46.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -510 0 1 {name=l167 lab=rbr}
C {lab_pin.sym} 1300 -450 0 1 {name=l168 lab=rs}
T {R_b unit, parallel leg} 1360 -500 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -600 0 0 {name=MREF3 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -630 0 1 {name=l11 lab=xr3}
C {lab_pin.sym} 1540 -600 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 1580 -570 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1580 -600 0 1 {name=l14 lab=vss}
T {1:1 mirror, long for supply rejection; 4x area: its mismatch moves ln4} 1620 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -600 0 0 {name=MREF4 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -630 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 2060 -600 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 2100 -570 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2100 -600 0 1 {name=l18 lab=vss}
T {mirror diode, matches MREF3} 2140 -560 0 0 0.16 0.16 {}
T {start-up} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MSENSE l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 -340 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 20 -310 0 1 {name=l21 lab=wake}
C {lab_pin.sym} 20 -340 0 1 {name=l22 lab=vdd}
T {copy of the reference charges wake high once it runs; no current after} 60 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 520 -340 0 0 {name=CWAKE model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 1 {name=l23 lab=wake}
C {lab_pin.sym} 520 -310 0 1 {name=l24 lab=vss}
T {holds wake low through any supply ramp, 75 fF} 580 -300 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -340 0 0 {name=XWAKE VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 -340 0 0 {name=l25 lab=wake}
C {lab_pin.sym} 1140 -340 0 1 {name=l26 lab=kick}
T {kick high while wake is low} 1060 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -340 0 0 {name=MKICK l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -370 0 1 {name=l27 lab=pg}
C {lab_pin.sym} 1540 -340 0 0 {name=l28 lab=kick}
C {lab_pin.sym} 1580 -310 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1580 -340 0 1 {name=l30 lab=vss}
T {pulls pg down out of the zero state; long to limit the kick} 1620 -300 0 0 0.16 0.16 {}
T {DAC gate} -60 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MSINK1 l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l31 lab=xs1}
C {lab_pin.sym} -20 -80 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l34 lab=vss}
T {copy of the reference current into the DAC diode, matched to MREF4} 60 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -80 0 0 {name=MDIODE l=8u w=2.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -110 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 500 -80 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 540 -50 0 1 {name=l37 lab=pd}
C {lab_pin.sym} 540 -80 0 1 {name=l38 lab=vdd}
T {DAC diode: sets the unit, 64 units at code 16 give 8.0 uA at tt} 580 -40 0 0 0.16 0.16 {}
T {DAC branches} -60 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MBASE l=8u w=48u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 180 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 20 210 0 1 {name=l53 lab=xb}
C {lab_pin.sym} 20 180 0 1 {name=l54 lab=vdd}
T {base 48 units: the tail spans 0.75 to 1.23 of code 16, as mismatch at ff_hot needs} 60 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=MSWB l=0.5u w=48u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 1 {name=l55 lab=xb}
C {lab_pin.sym} 500 180 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 540 210 0 1 {name=l57 lab=itail}
C {lab_pin.sym} 540 180 0 1 {name=l58 lab=vdd}
T {always on, same drop as the switched branches} 580 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 180 0 0 {name=MBIT0 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 180 0 0 {name=l60 lab=pd}
C {lab_pin.sym} 1060 210 0 1 {name=l61 lab=xt0}
C {lab_pin.sym} 1060 180 0 1 {name=l62 lab=vdd}
T {1 unit, one device so it mismatches as one} 1100 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 180 0 0 {name=MON0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l63 lab=xt0}
C {lab_pin.sym} 1540 180 0 0 {name=l64 lab=t0_n}
C {lab_pin.sym} 1580 210 0 1 {name=l65 lab=itail}
C {lab_pin.sym} 1580 180 0 1 {name=l66 lab=vdd}
T {steer to the tail, width scales with current} 1620 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 180 0 0 {name=MDUMP0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 150 0 1 {name=l67 lab=xt0}
C {lab_pin.sym} 2060 180 0 0 {name=l68 lab=t0_p}
C {lab_pin.sym} 2100 210 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2100 180 0 1 {name=l70 lab=vdd}
T {dump to vss while the bit is low} 2140 220 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2660 180 0 0 {name=XINVN0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2620 180 0 0 {name=l71 lab=t0}
C {lab_pin.sym} 2700 180 0 1 {name=l72 lab=t0_n}
T {on-switch drive} 2620 220 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 60 440 0 0 {name=XINVP0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 20 440 0 0 {name=l73 lab=t0_n}
C {lab_pin.sym} 100 440 0 1 {name=l74 lab=t0_p}
T {dump drive, one gate later: make before break} 20 480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MBIT1 l=8u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l76 lab=pd}
C {lab_pin.sym} 540 470 0 1 {name=l77 lab=xt1}
C {lab_pin.sym} 540 440 0 1 {name=l78 lab=vdd}
T {2 units, one device so it mismatches as one} 580 480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MON1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l79 lab=xt1}
C {lab_pin.sym} 1020 440 0 0 {name=l80 lab=t1_n}
C {lab_pin.sym} 1060 470 0 1 {name=l81 lab=itail}
C {lab_pin.sym} 1060 440 0 1 {name=l82 lab=vdd}
T {steer to the tail, width scales with current} 1100 480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MDUMP1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l83 lab=xt1}
C {lab_pin.sym} 1540 440 0 0 {name=l84 lab=t1_p}
C {lab_pin.sym} 1580 470 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1580 440 0 1 {name=l86 lab=vdd}
T {dump to vss while the bit is low} 1620 480 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2140 440 0 0 {name=XINVN1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2100 440 0 0 {name=l87 lab=t1}
C {lab_pin.sym} 2180 440 0 1 {name=l88 lab=t1_n}
T {on-switch drive} 2100 480 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2660 440 0 0 {name=XINVP1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2620 440 0 0 {name=l89 lab=t1_n}
C {lab_pin.sym} 2700 440 0 1 {name=l90 lab=t1_p}
T {dump drive, one gate later: make before break} 2620 480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MBIT2 l=8u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l92 lab=pd}
C {lab_pin.sym} 20 730 0 1 {name=l93 lab=xt2}
C {lab_pin.sym} 20 700 0 1 {name=l94 lab=vdd}
T {4 units, one device so it mismatches as one} 60 740 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 700 0 0 {name=MON2 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l95 lab=xt2}
C {lab_pin.sym} 500 700 0 0 {name=l96 lab=t2_n}
C {lab_pin.sym} 540 730 0 1 {name=l97 lab=itail}
C {lab_pin.sym} 540 700 0 1 {name=l98 lab=vdd}
T {steer to the tail, width scales with current} 580 740 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 700 0 0 {name=MDUMP2 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l99 lab=xt2}
C {lab_pin.sym} 1020 700 0 0 {name=l100 lab=t2_p}
C {lab_pin.sym} 1060 730 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1060 700 0 1 {name=l102 lab=vdd}
T {dump to vss while the bit is low} 1100 740 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1620 700 0 0 {name=XINVN2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1580 700 0 0 {name=l103 lab=t2}
C {lab_pin.sym} 1660 700 0 1 {name=l104 lab=t2_n}
T {on-switch drive} 1580 740 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2140 700 0 0 {name=XINVP2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2100 700 0 0 {name=l105 lab=t2_n}
C {lab_pin.sym} 2180 700 0 1 {name=l106 lab=t2_p}
T {dump drive, one gate later: make before break} 2100 740 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 700 0 0 {name=MBIT3 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2580 700 0 0 {name=l108 lab=pd}
C {lab_pin.sym} 2620 730 0 1 {name=l109 lab=xt3}
C {lab_pin.sym} 2620 700 0 1 {name=l110 lab=vdd}
T {8 units, one device so it mismatches as one} 2660 740 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MON3 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l111 lab=xt3}
C {lab_pin.sym} -20 960 0 0 {name=l112 lab=t3_n}
C {lab_pin.sym} 20 990 0 1 {name=l113 lab=itail}
C {lab_pin.sym} 20 960 0 1 {name=l114 lab=vdd}
T {steer to the tail, width scales with current} 60 1000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MDUMP3 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l115 lab=xt3}
C {lab_pin.sym} 500 960 0 0 {name=l116 lab=t3_p}
C {lab_pin.sym} 540 990 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 540 960 0 1 {name=l118 lab=vdd}
T {dump to vss while the bit is low} 580 1000 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 960 0 0 {name=XINVN3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 960 0 0 {name=l119 lab=t3}
C {lab_pin.sym} 1140 960 0 1 {name=l120 lab=t3_n}
T {on-switch drive} 1060 1000 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1620 960 0 0 {name=XINVP3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1580 960 0 0 {name=l121 lab=t3_n}
C {lab_pin.sym} 1660 960 0 1 {name=l122 lab=t3_p}
T {dump drive, one gate later: make before break} 1580 1000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 960 0 0 {name=MBIT4 l=8u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 930 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2060 960 0 0 {name=l124 lab=pd}
C {lab_pin.sym} 2100 990 0 1 {name=l125 lab=xt4}
C {lab_pin.sym} 2100 960 0 1 {name=l126 lab=vdd}
T {16 units, one device so it mismatches as one} 2140 1000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 960 0 0 {name=MON4 l=0.5u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 930 0 1 {name=l127 lab=xt4}
C {lab_pin.sym} 2580 960 0 0 {name=l128 lab=t4_n}
C {lab_pin.sym} 2620 990 0 1 {name=l129 lab=itail}
C {lab_pin.sym} 2620 960 0 1 {name=l130 lab=vdd}
T {steer to the tail, width scales with current} 2660 1000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1220 0 0 {name=MDUMP4 l=0.5u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l131 lab=xt4}
C {lab_pin.sym} -20 1220 0 0 {name=l132 lab=t4_p}
C {lab_pin.sym} 20 1250 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 20 1220 0 1 {name=l134 lab=vdd}
T {dump to vss while the bit is low} 60 1260 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 580 1220 0 0 {name=XINVN4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1220 0 0 {name=l135 lab=t4}
C {lab_pin.sym} 620 1220 0 1 {name=l136 lab=t4_n}
T {on-switch drive} 540 1260 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 1220 0 0 {name=XINVP4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 1220 0 0 {name=l137 lab=t4_n}
C {lab_pin.sym} 1140 1220 0 1 {name=l138 lab=t4_p}
T {dump drive, one gate later: make before break} 1060 1260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1220 0 0 {name=MHALF l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1190 0 1 {name=l139 lab=xhm}
C {lab_pin.sym} 1540 1220 0 0 {name=l140 lab=pd}
C {lab_pin.sym} 1580 1250 0 1 {name=l141 lab=xhalf}
C {lab_pin.sym} 1580 1220 0 1 {name=l142 lab=vdd}
T {half unit, upper: a bit unit of 1/8 on MHALF2} 1620 1260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=MHALF2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 1540 1400 0 0 {name=l301 lab=pd}
C {lab_pin.sym} 1580 1430 0 1 {name=l302 lab=xhm}
C {lab_pin.sym} 1580 1400 0 1 {name=l303 lab=vdd}
T {half unit, lower: two units in series act as one of twice the length} 1620 1440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1220 0 0 {name=MONH l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1190 0 1 {name=l143 lab=xhalf}
C {lab_pin.sym} 2060 1220 0 0 {name=l144 lab=half_n}
C {lab_pin.sym} 2100 1250 0 1 {name=l145 lab=itail}
C {lab_pin.sym} 2100 1220 0 1 {name=l146 lab=vdd}
T {steer to the tail, width scales with current} 2140 1260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1220 0 0 {name=MDUMPH l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1190 0 1 {name=l147 lab=xhalf}
C {lab_pin.sym} 2580 1220 0 0 {name=l148 lab=half_p}
C {lab_pin.sym} 2620 1250 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2620 1220 0 1 {name=l150 lab=vdd}
T {dump to vss while the bit is low} 2660 1260 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 60 1480 0 0 {name=XINVNH VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 20 1480 0 0 {name=l151 lab=half}
C {lab_pin.sym} 100 1480 0 1 {name=l152 lab=half_n}
T {on-switch drive} 20 1520 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 580 1480 0 0 {name=XINVPH VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 1480 0 0 {name=l153 lab=half_n}
C {lab_pin.sym} 620 1480 0 1 {name=l154 lab=half_p}
T {dump drive, one gate later: make before break} 540 1520 0 0 0.16 0.16 {}
T {fixed outputs} -60 1660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1740 0 0 {name=MIOTA l=4u w=54u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} -20 1740 0 0 {name=l156 lab=pg}
C {lab_pin.sym} 20 1770 0 1 {name=l157 lab=xio}
C {lab_pin.sym} 20 1740 0 1 {name=l158 lab=vdd}
T {iota 0.9 uA at tt, 2.7x the reference} 60 1780 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1740 0 0 {name=MICOMP l=4u w=27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 500 1740 0 0 {name=l160 lab=pg}
C {lab_pin.sym} 540 1770 0 1 {name=l161 lab=xic}
C {lab_pin.sym} 540 1740 0 1 {name=l162 lab=vdd}
T {icomp 0.45 uA at tt} 580 1780 0 0 0.16 0.16 {}
T {reference cascodes} -60 1900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MPC2 l=4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l169 lab=xr2}
C {lab_pin.sym} -20 1980 0 0 {name=l170 lab=vpc}
C {lab_pin.sym} 20 2010 0 1 {name=l171 lab=nb}
C {lab_pin.sym} 20 1980 0 1 {name=l172 lab=xr2}
T {fixes MREF2 Vds against VDD; own well, same fingers as MREF2} 60 2020 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1980 0 0 {name=MNC3 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 1 {name=l173 lab=pg}
C {lab_pin.sym} 500 1980 0 0 {name=l174 lab=vnc}
C {lab_pin.sym} 540 2010 0 1 {name=l175 lab=xr3}
C {lab_pin.sym} 540 1980 0 1 {name=l176 lab=vss}
T {fixes MREF3 Vds against VDD; 4x MREF3 density} 580 2020 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1980 0 0 {name=MNCS1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 1 {name=l177 lab=pd}
C {lab_pin.sym} 1020 1980 0 0 {name=l178 lab=vnc}
C {lab_pin.sym} 1060 2010 0 1 {name=l179 lab=xs1}
C {lab_pin.sym} 1060 1980 0 1 {name=l180 lab=vss}
T {fixes MSINK1 Vds, same as MNC3} 1100 2020 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1980 0 0 {name=MPCI l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 1 {name=l181 lab=xio}
C {lab_pin.sym} 1540 1980 0 0 {name=l182 lab=vpc}
C {lab_pin.sym} 1580 2010 0 1 {name=l183 lab=iota}
C {lab_pin.sym} 1580 1980 0 1 {name=l184 lab=xio}
T {iota cascode, low density for a small Vsg} 1620 2020 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1980 0 0 {name=MPCC l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1950 0 1 {name=l185 lab=xic}
C {lab_pin.sym} 2060 1980 0 0 {name=l186 lab=vpc}
C {lab_pin.sym} 2100 2010 0 1 {name=l187 lab=icomp}
C {lab_pin.sym} 2100 1980 0 1 {name=l188 lab=xic}
T {icomp cascode, as MPCI} 2140 2020 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MPNB l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l190 lab=pg}
C {lab_pin.sym} 20 2270 0 1 {name=l191 lab=vnc}
C {lab_pin.sym} 20 2240 0 1 {name=l192 lab=vdd}
T {half the reference current into the vnc diode} 60 2280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2240 0 0 {name=MNNB l=30u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2210 0 1 {name=l193 lab=vnc}
C {lab_pin.sym} 500 2240 0 0 {name=l194 lab=vnc}
C {lab_pin.sym} 540 2270 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 540 2240 0 1 {name=l196 lab=vss}
T {vnc diode: long and narrow, so the NMOS mirrors keep about 0.1 V above Vdsat} 580 2280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2240 0 0 {name=MNPB l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2210 0 1 {name=l197 lab=vpc}
C {lab_pin.sym} 1020 2240 0 0 {name=l198 lab=nb}
C {lab_pin.sym} 1060 2270 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1060 2240 0 1 {name=l200 lab=vss}
T {half the reference current into the vpc diode} 1100 2280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2240 0 0 {name=MPPB l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2210 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1540 2240 0 0 {name=l202 lab=vpc}
C {lab_pin.sym} 1580 2270 0 1 {name=l203 lab=vpc}
C {lab_pin.sym} 1580 2240 0 1 {name=l204 lab=vdd}
T {vpc diode: long and narrow, room for MREF2, MIOTA and MICOMP} 1620 2280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -340 0 0 {name=MKICK2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -370 0 1 {name=l205 lab=vpc}
C {lab_pin.sym} 2060 -340 0 0 {name=l206 lab=kick}
C {lab_pin.sym} 2100 -310 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2100 -340 0 1 {name=l208 lab=vss}
T {pulls vpc down with the kick, so MPC2 conducts from the start} 2140 -300 0 0 0.16 0.16 {}
T {The branches drain straight into the tail: a shared cascode cost 0.2 V at ff_hot and 1.08 V.
They share one drain node, so their ratio holds, and their 8 um length keeps the tail
within about 1 % from 1.08 V to 1.32 V.} -60 2480 0 0 0.16 0.16 {}
