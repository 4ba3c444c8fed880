v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
rudek_comp.sch    Continuous-time comparator with power-down
============================================================================} -400 -960 0 0 0.4 0.4 {}
C {iopin.sym} -380 -840 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -820 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -800 0 0 {name=p3 lab=f}
C {ipin.sym} -380 -780 0 0 {name=p4 lab=ramp}
C {ipin.sym} -380 -760 0 0 {name=p5 lab=en}
C {ipin.sym} -380 -740 0 0 {name=p6 lab=icomp}
C {opin.sym} -380 -720 0 0 {name=p7 lab=out}
T {enable} -60 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MENBP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {enable inverter} 60 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -600 0 0 {name=MENBN l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -630 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 500 -600 0 0 {name=l6 lab=en}
C {lab_pin.sym} 540 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 -600 0 1 {name=l8 lab=vss}
T {enable inverter; 16 um long, as its drain leaks nA at ff_hot while off} 580 -560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -600 0 0 {name=MTAILSW l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 1 {name=l9 lab=icomp}
C {lab_pin.sym} 1020 -600 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 1060 -570 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1060 -600 0 1 {name=l12 lab=vdd}
T {icomp is the tail; open while en is low so the trim branch carries nothing} 1100 -560 0 0 0.16 0.16 {}
T {input stage} -60 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MINF l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 -340 0 0 {name=l14 lab=f}
C {lab_pin.sym} 20 -310 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 20 -340 0 1 {name=l16 lab=vdd}
T {F on the diode side: always carries half the tail or more, saturated; 128 um2 for 0.27 mV (1 sigma)} 60 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -340 0 0 {name=MINR l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -370 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 500 -340 0 0 {name=l18 lab=ramp}
C {lab_pin.sym} 540 -310 0 1 {name=l19 lab=stage1}
C {lab_pin.sym} 540 -340 0 1 {name=l20 lab=vdd}
T {matches MINF; its triode swing lands on RAMP, which the host drives} 580 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -340 0 0 {name=MLOADD l=48u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -370 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 1020 -340 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1060 -310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1060 -340 0 1 {name=l24 lab=vss}
T {mirror diode: 58 um2 at 0.25 V overdrive keeps its offset share near 0.14 mV} 1100 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -340 0 0 {name=MLOADO l=48u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -370 0 1 {name=l25 lab=stage1}
C {lab_pin.sym} 1540 -340 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 1580 -310 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1580 -340 0 1 {name=l28 lab=vss}
T {matches MLOADD} 1620 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 2080 -340 0 0 {name=RLOAD w=0.5e-6 l=676e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -370 0 0 {name=l29 lab=stage1}
C {lab_pin.sym} 2080 -310 0 0 {name=l30 lab=mirror}
T {2 MOhm: first-stage gain near 14, so 5 mV stays linear and stage1 does not slew; no current at balance} 2100 -300 0 0 0.16 0.16 {}
T {second stage} -60 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MCOPY l=24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l31 lab=copy}
C {lab_pin.sym} -20 -80 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l34 lab=vss}
T {copy of the F-side current, a quarter} 60 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -80 0 0 {name=MCOPYD l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -110 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 500 -80 0 0 {name=l36 lab=copy}
C {lab_pin.sym} 540 -50 0 1 {name=l37 lab=copy}
C {lab_pin.sym} 540 -80 0 1 {name=l38 lab=vdd}
T {diode for the second-stage source} 580 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -80 0 0 {name=MSRC2 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 -80 0 0 {name=l40 lab=copy}
C {lab_pin.sym} 1060 -50 0 1 {name=l41 lab=stage2}
C {lab_pin.sym} 1060 -80 0 1 {name=l42 lab=vdd}
T {second-stage source, equal to the copy} 1100 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -80 0 0 {name=MAMP2 l=24u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -110 0 1 {name=l43 lab=stage2}
C {lab_pin.sym} 1540 -80 0 0 {name=l44 lab=stage1}
C {lab_pin.sym} 1580 -50 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1580 -80 0 1 {name=l46 lab=vss}
T {same ratio as MCOPY, so stage2 trips with stage1 at the mirror level} 1620 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -80 0 0 {name=MINVNE l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -110 0 1 {name=l200 lab=invsrc}
C {lab_pin.sym} 2060 -80 0 0 {name=l201 lab=en}
C {lab_pin.sym} 2100 -50 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 2100 -80 0 1 {name=l203 lab=vss}
T {inverter foot, open while off} 2140 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -80 0 0 {name=MINVP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -110 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2580 -80 0 0 {name=l52 lab=stage2}
C {lab_pin.sym} 2620 -50 0 1 {name=l53 lab=stage3}
C {lab_pin.sym} 2620 -80 0 1 {name=l54 lab=vdd}
T {inverter: long against crossbar current} 2660 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -80 0 0 {name=MINVN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -110 0 1 {name=l55 lab=stage3}
C {lab_pin.sym} 3100 -80 0 0 {name=l56 lab=stage2}
C {lab_pin.sym} 3140 -50 0 1 {name=l57 lab=invsrc}
C {lab_pin.sym} 3140 -80 0 1 {name=l58 lab=vss}
T {inverter; stacked on MINVNE so that its drain, high while off, leaks little} 3180 -40 0 0 0.16 0.16 {}
T {output} -60 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MOUTPE l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 180 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 20 210 0 1 {name=l61 lab=outsrc}
C {lab_pin.sym} 20 180 0 1 {name=l62 lab=vdd}
T {output NOR: en side} 60 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=MOUTP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 1 {name=l63 lab=outsrc}
C {lab_pin.sym} 500 180 0 0 {name=l64 lab=stage3}
C {lab_pin.sym} 540 210 0 1 {name=l65 lab=out}
C {lab_pin.sym} 540 180 0 1 {name=l66 lab=vdd}
T {output NOR: signal side} 580 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=MOUTN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 1 {name=l67 lab=out}
C {lab_pin.sym} 1020 180 0 0 {name=l68 lab=stage3}
C {lab_pin.sym} 1060 210 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1060 180 0 1 {name=l70 lab=vss}
T {output NOR: signal side} 1100 220 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 180 0 0 {name=MOUTNE l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l71 lab=out}
C {lab_pin.sym} 1540 180 0 0 {name=l72 lab=enb}
C {lab_pin.sym} 1580 210 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1580 180 0 1 {name=l74 lab=vss}
T {output NOR: holds out low while en is low} 1620 220 0 0 0.16 0.16 {}
T {power-down clamps} -60 360 0 0 0.3 0.3 {}
T {The tail is left to float while off: a clamp to vss gave F a kick at every enable edge.
Nodes with NMOS drains sit low while off where they can, because an off lv NMOS
leaks up to 5 nA at ff_hot. stage3 stays high, so out cannot pulse at enable.} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MOFFM l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l75 lab=mirror}
C {lab_pin.sym} -20 520 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 20 550 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l78 lab=vss}
T {no floating node} 60 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MOFF1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l79 lab=stage1}
C {lab_pin.sym} 500 520 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 540 550 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l82 lab=vss}
T {no floating node} 580 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MOFF2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l83 lab=stage2}
C {lab_pin.sym} 1020 520 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 1060 550 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l86 lab=vss}
T {no floating node} 1100 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 520 0 0 {name=MOFFC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2060 520 0 0 {name=l92 lab=en}
C {lab_pin.sym} 2100 550 0 1 {name=l93 lab=copy}
C {lab_pin.sym} 2100 520 0 1 {name=l94 lab=vdd}
T {copy diode to vdd: second-stage source off} 2140 560 0 0 0.16 0.16 {}
