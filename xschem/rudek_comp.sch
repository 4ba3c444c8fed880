v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
rudek_comp.sch    Continuous-time comparator with power-down
============================================================================} -400 -1220 0 0 0.4 0.4 {}
C {iopin.sym} -380 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -1080 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -1060 0 0 {name=p3 lab=f}
C {ipin.sym} -380 -1040 0 0 {name=p4 lab=ramp}
C {ipin.sym} -380 -1020 0 0 {name=p5 lab=en}
C {ipin.sym} -380 -1000 0 0 {name=p6 lab=icomp}
C {opin.sym} -380 -980 0 0 {name=p7 lab=out}
T {enable} -60 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -860 0 0 {name=MENBP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -890 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -860 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 -860 0 1 {name=l4 lab=vdd}
T {enable inverter} 60 -820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -860 0 0 {name=MENBN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -890 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 500 -860 0 0 {name=l6 lab=en}
C {lab_pin.sym} 540 -830 0 1 {name=l7 lab=enbs}
C {lab_pin.sym} 540 -860 0 1 {name=l8 lab=vss}
T {three in series: an lv NMOS held off with vdd across leaks nA at ff_hot} 580 -820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -860 0 0 {name=MENBS l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -890 0 1 {name=l9 lab=enbs}
C {lab_pin.sym} 1020 -860 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1060 -830 0 1 {name=l11 lab=enbt}
C {lab_pin.sym} 1060 -860 0 1 {name=l12 lab=vss}
T {enable stack} 1100 -820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -860 0 0 {name=MENBT l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -890 0 1 {name=l13 lab=enbt}
C {lab_pin.sym} 1540 -860 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1580 -830 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 -860 0 1 {name=l16 lab=vss}
T {enable stack} 1620 -820 0 0 0.16 0.16 {}
T {input stage} -60 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MTAILSW l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l17 lab=icomp}
C {lab_pin.sym} -20 -600 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 -570 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 -600 0 1 {name=l20 lab=vdd}
T {icomp (0.5 uA) is the tail; open while off} 60 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -600 0 0 {name=MTAILOFF l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -630 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 500 -600 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 540 -570 0 1 {name=l23 lab=ramp}
C {lab_pin.sym} 540 -600 0 1 {name=l24 lab=vss}
T {tail on RAMP while off: a DC path, and only one Vsg of step at enable} 580 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -600 0 0 {name=MINF l=2u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1020 -600 0 0 {name=l26 lab=f}
C {lab_pin.sym} 1060 -570 0 1 {name=l27 lab=casf}
C {lab_pin.sym} 1060 -600 0 1 {name=l28 lab=vdd}
T {192 um2: 0.18 mV (1 sigma) across the pair; 2 um keeps its channel charge small} 1100 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -600 0 0 {name=MINR l=2u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -630 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1540 -600 0 0 {name=l30 lab=ramp}
C {lab_pin.sym} 1580 -570 0 1 {name=l31 lab=casr}
C {lab_pin.sym} 1580 -600 0 1 {name=l32 lab=vdd}
T {matches MINF} 1620 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -600 0 0 {name=MCASF l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -630 0 1 {name=l33 lab=casf}
C {lab_pin.sym} 2060 -600 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2100 -570 0 1 {name=l35 lab=d1f}
C {lab_pin.sym} 2100 -600 0 1 {name=l36 lab=vdd}
T {cascode: the stage-1 swing stays off F's overlap; wide for a low Vsg} 2140 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=MCASR l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 1 {name=l37 lab=casr}
C {lab_pin.sym} 2580 -600 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2620 -570 0 1 {name=l39 lab=d1r}
C {lab_pin.sym} 2620 -600 0 1 {name=l40 lab=vdd}
T {matches MCASF} 2660 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 3120 -600 0 0 {name=RLOADF w=1e-6 l=565e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -630 0 0 {name=l41 lab=d1f}
C {lab_pin.sym} 3120 -570 0 0 {name=l42 lab=vss}
T {800 kOhm: gain near 5 and no gate on d1; 565 um2 keeps its mismatch near 0.1 mV} 3140 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 3640 -600 0 0 {name=RLOADR w=1e-6 l=565e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 -630 0 0 {name=l43 lab=d1r}
C {lab_pin.sym} 3640 -570 0 0 {name=l44 lab=vss}
T {matches RLOADF} 3660 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 4160 -600 0 0 {name=CCOMP model=cap_cmim w=4.3e-6 l=4.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4160 -630 0 1 {name=l45 lab=f}
C {lab_pin.sym} 4160 -570 0 1 {name=l46 lab=enb}
T {28 fF: takes back from F, at enable, what the tail puts on it up to a mid-scale trip} 4220 -560 0 0 0.16 0.16 {}
T {second stage} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MSUP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -20 -340 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 20 -310 0 1 {name=l49 lab=sup2}
C {lab_pin.sym} 20 -340 0 1 {name=l50 lab=vdd}
T {supply switch; 2 um long against leakage while off} 60 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 520 -340 0 0 {name=RTAIL2 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -370 0 0 {name=l51 lab=sup2}
C {lab_pin.sym} 520 -310 0 0 {name=l52 lab=tail2}
T {1.5 MOhm: about 0.4 uA} 540 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -340 0 0 {name=MAMP2F l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -370 0 1 {name=l53 lab=tail2}
C {lab_pin.sym} 1020 -340 0 0 {name=l54 lab=d1f}
C {lab_pin.sym} 1060 -310 0 1 {name=l55 lab=d2f}
C {lab_pin.sym} 1060 -340 0 1 {name=l56 lab=vdd}
T {24 um2: its offset over the stage-1 gain stays near 0.1 mV} 1100 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -340 0 0 {name=MAMP2R l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -370 0 1 {name=l57 lab=tail2}
C {lab_pin.sym} 1540 -340 0 0 {name=l58 lab=d1r}
C {lab_pin.sym} 1580 -310 0 1 {name=l59 lab=d2r}
C {lab_pin.sym} 1580 -340 0 1 {name=l60 lab=vdd}
T {matches MAMP2F} 1620 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 2080 -340 0 0 {name=RLOAD2F w=0.5e-6 l=600e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -370 0 0 {name=l61 lab=d2f}
C {lab_pin.sym} 2080 -310 0 0 {name=l62 lab=vss}
T {1.8 MOhm: gain near 5} 2100 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 2600 -340 0 0 {name=RLOAD2R w=0.5e-6 l=600e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -370 0 0 {name=l63 lab=d2r}
C {lab_pin.sym} 2600 -310 0 0 {name=l64 lab=vss}
T {matches RLOAD2F} 2620 -300 0 0 0.16 0.16 {}
T {third stage} -60 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MSUP3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 20 -50 0 1 {name=l67 lab=sup3}
C {lab_pin.sym} 20 -80 0 1 {name=l68 lab=vdd}
T {supply switch} 60 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 520 -80 0 0 {name=RTAIL3 w=0.5e-6 l=470e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -110 0 0 {name=l69 lab=sup3}
C {lab_pin.sym} 520 -50 0 0 {name=l70 lab=tail3}
T {1.4 MOhm: about 0.4 uA} 540 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -80 0 0 {name=MAMP3F l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 1 {name=l71 lab=tail3}
C {lab_pin.sym} 1020 -80 0 0 {name=l72 lab=d2r}
C {lab_pin.sym} 1060 -50 0 1 {name=l73 lab=d3f}
C {lab_pin.sym} 1060 -80 0 1 {name=l74 lab=vdd}
T {small and fast: after a gain of 25 its offset hardly counts} 1100 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -80 0 0 {name=MAMP3R l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -110 0 1 {name=l75 lab=tail3}
C {lab_pin.sym} 1540 -80 0 0 {name=l76 lab=d2f}
C {lab_pin.sym} 1580 -50 0 1 {name=l77 lab=d3r}
C {lab_pin.sym} 1580 -80 0 1 {name=l78 lab=vdd}
T {matches MAMP3F} 1620 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -80 0 0 {name=MDIO3F l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -110 0 1 {name=l79 lab=d3f}
C {lab_pin.sym} 2060 -80 0 0 {name=l80 lab=d3f}
C {lab_pin.sym} 2100 -50 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2100 -80 0 1 {name=l82 lab=vss}
T {diode load, 8 um2 for the mirror's matching} 2140 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -80 0 0 {name=MDIO3R l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -110 0 1 {name=l83 lab=d3r}
C {lab_pin.sym} 2580 -80 0 0 {name=l84 lab=d3r}
C {lab_pin.sym} 2620 -50 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2620 -80 0 1 {name=l86 lab=vss}
T {matches MDIO3F} 2660 -40 0 0 0.16 0.16 {}
T {output mirror} -60 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MSUP4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 180 0 0 {name=l88 lab=enb}
C {lab_pin.sym} 20 210 0 1 {name=l89 lab=sup4}
C {lab_pin.sym} 20 180 0 1 {name=l90 lab=vdd}
T {supply switch: p4 and d4 sit low while off, so no NMOS drain leaks at vdd} 60 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 180 0 0 {name=MCOPYR l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 1 {name=l91 lab=p4}
C {lab_pin.sym} 500 180 0 0 {name=l92 lab=d3r}
C {lab_pin.sym} 540 210 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 540 180 0 1 {name=l94 lab=vss}
T {copy of the RAMP side, matches MDIO3R} 580 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 180 0 0 {name=MMIRD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 1 {name=l95 lab=sup4}
C {lab_pin.sym} 1020 180 0 0 {name=l96 lab=p4}
C {lab_pin.sym} 1060 210 0 1 {name=l97 lab=p4}
C {lab_pin.sym} 1060 180 0 1 {name=l98 lab=vdd}
T {mirror diode} 1100 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 180 0 0 {name=MMIRO l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l99 lab=sup4}
C {lab_pin.sym} 1540 180 0 0 {name=l100 lab=p4}
C {lab_pin.sym} 1580 210 0 1 {name=l101 lab=d4}
C {lab_pin.sym} 1580 180 0 1 {name=l102 lab=vdd}
T {matches MMIRD: d4 rises when RAMP is above F} 1620 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 180 0 0 {name=MCOPYF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 150 0 1 {name=l103 lab=d4}
C {lab_pin.sym} 2060 180 0 0 {name=l104 lab=d3f}
C {lab_pin.sym} 2100 210 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2100 180 0 1 {name=l106 lab=vss}
T {copy of the F side, matches MDIO3F} 2140 220 0 0 0.16 0.16 {}
T {output} -60 360 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 440 0 0 {name=RREADY w=0.5e-6 l=676e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 0 {name=l107 lab=en}
C {lab_pin.sym} 0 470 0 0 {name=l108 lab=ready}
T {2 MOhm with CREADY} 20 480 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 520 440 0 0 {name=CREADY model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l109 lab=ready}
C {lab_pin.sym} 520 470 0 1 {name=l110 lab=vss}
T {260 fF: out held low 0.5 us after enable, while the mirror comes up} 580 480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MNANDP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1020 440 0 0 {name=l112 lab=d4}
C {lab_pin.sym} 1060 470 0 1 {name=l113 lab=nand}
C {lab_pin.sym} 1060 440 0 1 {name=l114 lab=vdd}
T {output NAND} 1100 480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MNANDP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1540 440 0 0 {name=l116 lab=ready}
C {lab_pin.sym} 1580 470 0 1 {name=l117 lab=nand}
C {lab_pin.sym} 1580 440 0 1 {name=l118 lab=vdd}
T {output NAND} 1620 480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 440 0 0 {name=MNANDP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 410 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2060 440 0 0 {name=l120 lab=en}
C {lab_pin.sym} 2100 470 0 1 {name=l121 lab=nand}
C {lab_pin.sym} 2100 440 0 1 {name=l122 lab=vdd}
T {output NAND} 2140 480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNANDN1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l123 lab=nand}
C {lab_pin.sym} -20 700 0 0 {name=l124 lab=d4}
C {lab_pin.sym} 20 730 0 1 {name=l125 lab=nands}
C {lab_pin.sym} 20 700 0 1 {name=l126 lab=vss}
T {three in series, all off while off: little leakage} 60 740 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=MNANDN2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l127 lab=nands}
C {lab_pin.sym} 500 700 0 0 {name=l128 lab=ready}
C {lab_pin.sym} 540 730 0 1 {name=l129 lab=nandt}
C {lab_pin.sym} 540 700 0 1 {name=l130 lab=vss}
T {output NAND} 580 740 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 700 0 0 {name=MNANDN3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l131 lab=nandt}
C {lab_pin.sym} 1020 700 0 0 {name=l132 lab=en}
C {lab_pin.sym} 1060 730 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1060 700 0 1 {name=l134 lab=vss}
T {output NAND} 1100 740 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 700 0 0 {name=MOUTP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1540 700 0 0 {name=l136 lab=nand}
C {lab_pin.sym} 1580 730 0 1 {name=l137 lab=out}
C {lab_pin.sym} 1580 700 0 1 {name=l138 lab=vdd}
T {output inverter} 1620 740 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 700 0 0 {name=MOUTN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 670 0 1 {name=l139 lab=out}
C {lab_pin.sym} 2060 700 0 0 {name=l140 lab=nand}
C {lab_pin.sym} 2100 730 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2100 700 0 1 {name=l142 lab=vss}
T {output inverter} 2140 740 0 0 0.16 0.16 {}
T {While off every node with an NMOS drain sits low: an lv NMOS held off with vdd
across it leaks 3 to 10 nA at ff_hot, against 10 nA for the whole block.
Nodes behind the supply switches keep a DC path through their devices' leakage.} -60 880 0 0 0.2 0.2 {}
