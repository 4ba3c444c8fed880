v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
rudek_clk.sch    Non-overlapping chopper and filter clock phases
============================================================================} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=cal}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=sel1}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=sel2}
C {opin.sym} -400 -480 0 0 {name=p7 lab=ck1}
C {opin.sym} -400 -460 0 0 {name=p8 lab=ck2}
C {opin.sym} -400 -440 0 0 {name=p9 lab=ci1}
C {opin.sym} -400 -420 0 0 {name=p10 lab=ci2}
C {opin.sym} -400 -400 0 0 {name=p11 lab=p1}
C {opin.sym} -400 -380 0 0 {name=p12 lab=p2}
C {opin.sym} -400 -360 0 0 {name=p13 lab=p3}
C {opin.sym} -400 -340 0 0 {name=p14 lab=p4}
C {opin.sym} -400 -320 0 0 {name=p15 lab=fclk}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -200 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -240 -200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -160 -200 0 1 {name=l2 lab=clk_n}
T {input: x4 gate; with x1 the 5 ns edge through 1 kOhm stopped ngspice (timestep too small)} -260 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -80 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -240 -80 0 0 {name=l3 lab=clk_n}
C {lab_pin.sym} -160 -80 0 1 {name=l4 lab=clk_p}
T {restores clk polarity, drives delay line} -260 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 40 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -240 40 0 0 {name=l5 lab=clk_p}
C {lab_pin.sym} -160 40 0 1 {name=l6 lab=fclk}
T {fclk: logic clock, ~10 flop loads} -260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R1 w=0.5e-6 l=30.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l7 lab=clk_p}
C {lab_pin.sym} 0 -170 0 0 {name=l8 lab=rc}
T {dead time: 90 kOhm with C1, tau 5 ns, 2.8 to 8 ns over corners} 20 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 -200 0 0 {name=C1 model=cap_cmim w=6.06e-6 l=6.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -230 0 0 {name=l9 lab=rc}
C {lab_pin.sym} 160 -170 0 0 {name=l10 lab=vss}
T {55 fF; an RC in place of a delay-cell chain keeps the channel run short} 180 -230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 -200 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 320 -200 0 0 {name=l11 lab=rc}
C {lab_pin.sym} 400 -200 0 1 {name=l12 lab=clk_dn}
T {squares up the RC edge} 300 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -80 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -80 0 0 {name=l23 lab=clk_dn}
C {lab_pin.sym} 40 -80 0 1 {name=l24 lab=clk_d}
T {delayed clock} -60 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 -80 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 140 -100 0 0 {name=l25 lab=clk_n}
C {lab_pin.sym} 140 -60 0 0 {name=l26 lab=clk_dn}
C {lab_pin.sym} 260 -80 0 1 {name=l27 lab=ck1_pre}
T {ck1: clk and delayed clk both high} 140 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 40 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 140 20 0 0 {name=l28 lab=clk_p}
C {lab_pin.sym} 140 60 0 0 {name=l29 lab=clk_d}
C {lab_pin.sym} 260 40 0 1 {name=l30 lab=ck2_pre}
T {ck2: clk and delayed clk both low} 140 80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -80 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 -80 0 0 {name=l31 lab=ck1_pre}
C {lab_pin.sym} 440 -80 0 1 {name=l32 lab=ck1_n}
T {ck1_n: feeds ck1, ci1, p1, p3} 340 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 560 -80 0 0 {name=x24 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 520 -80 0 0 {name=l33 lab=ck1_n}
C {lab_pin.sym} 600 -80 0 1 {name=l34 lab=ck1}
T {ck1: 8 switch gates, ~30 fF with wire} 500 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 40 0 0 {name=x25 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 40 0 0 {name=l35 lab=ck2_pre}
C {lab_pin.sym} 440 40 0 1 {name=l36 lab=ck2_n}
T {ck2_n: feeds ck2, ci2, p2, p4, divider} 340 80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 560 40 0 0 {name=x26 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 520 40 0 0 {name=l37 lab=ck2_n}
C {lab_pin.sym} 600 40 0 1 {name=l38 lab=ck2}
T {ck2: 8 switch gates, ~30 fF with wire} 500 80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 200 0 0 {name=x27 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 180 0 0 {name=l39 lab=ck1_n}
C {lab_pin.sym} 340 220 0 0 {name=l40 lab=cal}
C {lab_pin.sym} 460 200 0 1 {name=l41 lab=ci1}
T {ci1: ck1 gated off in cal, 4 NMOS gates} 340 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 320 0 0 {name=x28 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 300 0 0 {name=l42 lab=ck2_n}
C {lab_pin.sym} 340 340 0 0 {name=l43 lab=cal}
C {lab_pin.sym} 460 320 0 1 {name=l44 lab=ci2}
T {ci2: ck2 gated off in cal, 4 NMOS gates} 340 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=x29 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 200 0 0 {name=l45 lab=sel1}
C {lab_pin.sym} 40 200 0 1 {name=l46 lab=sel1_n}
T {sel1 from the search logic, changes as ck1 ends} -60 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 320 0 0 {name=x34 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 320 0 0 {name=l47 lab=sel2}
C {lab_pin.sym} 40 320 0 1 {name=l48 lab=sel2_n}
T {sel2 from the search logic, changes as ck2 ends} -60 360 0 0 0.2 0.2 {}
T {No storage cell here: a toggling flip-flop on the clock path made the long transients
stop with the kit's gate-current model, so the pair select lines come from rudek_cal.} -60 420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 200 0 0 {name=x30 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 180 0 0 {name=l50 lab=ck1_n}
C {lab_pin.sym} 640 220 0 0 {name=l51 lab=sel1_n}
C {lab_pin.sym} 760 200 0 1 {name=l52 lab=p1}
T {p1: ck1 while sel1} 640 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 320 0 0 {name=x31 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 300 0 0 {name=l53 lab=ck2_n}
C {lab_pin.sym} 640 340 0 0 {name=l54 lab=sel2_n}
C {lab_pin.sym} 760 320 0 1 {name=l55 lab=p2}
T {p2: ck2 while sel2} 640 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 440 0 0 {name=x32 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 420 0 0 {name=l56 lab=ck1_n}
C {lab_pin.sym} 640 460 0 0 {name=l57 lab=sel1}
C {lab_pin.sym} 760 440 0 1 {name=l58 lab=p3}
T {p3: ck1 while not sel1} 640 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 560 0 0 {name=x33 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 540 0 0 {name=l59 lab=ck2_n}
C {lab_pin.sym} 640 580 0 0 {name=l60 lab=sel2}
C {lab_pin.sym} 760 560 0 1 {name=l61 lab=p4}
T {p4: ck2 while not sel2} 640 600 0 0 0.2 0.2 {}
