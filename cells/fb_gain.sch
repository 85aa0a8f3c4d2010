v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fb_gain  switched-capacitor gain stage, G = 28} 0 -260 0 0 0.35 0.35 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} 150 -180 0 0 {name=p2 lab=gnd}
C {ipin.sym} 300 -180 0 0 {name=p3 lab=in}
C {opin.sym} 450 -180 0 0 {name=p4 lab=out}
C {ipin.sym} 600 -180 0 0 {name=p5 lab=ret}
C {ipin.sym} 750 -180 0 0 {name=p6 lab=vcm}
C {ipin.sym} 900 -180 0 0 {name=p7 lab=vcms}
C {ipin.sym} 1050 -180 0 0 {name=p8 lab=ph1}
C {ipin.sym} 1200 -180 0 0 {name=p9 lab=ph1b}
C {ipin.sym} 1350 -180 0 0 {name=p10 lab=ph2}
C {ipin.sym} 1500 -180 0 0 {name=p11 lab=ph2b}
C {ipin.sym} 1650 -180 0 0 {name=p12 lab=clr}
C {ipin.sym} 1800 -180 0 0 {name=p13 lab=clrb}
C {ipin.sym} 1950 -180 0 0 {name=p14 lab=ibias}
C {fb_opamp.sym} 0 100 0 0 {name=xamp}
C {lab_pin.sym} -20 20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 180 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} -80 120 0 0 {name=l3 lab=vcm}
C {lab_pin.sym} -80 80 0 0 {name=l4 lab=s}
C {lab_pin.sym} 80 100 0 1 {name=l5 lab=out}
C {lab_pin.sym} 20 20 0 1 {name=l6 lab=ibias}
T {fb_opamp, never in open loop; out and ret are joined above, so the loop can be broken there} 200 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C1 w=9.608u l=9.608u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l7 lab=d}
C {lab_pin.sym} 600 130 0 1 {name=l8 lab=c}
T {C1 140 fF = 28 C2: sets the DC gain} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C2 w=1.773u l=1.773u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l9 lab=e}
C {lab_pin.sym} 1000 130 0 1 {name=l10 lab=f}
T {C2 5 fF: small, so C1 loads fb_diff little} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=P1 w=2.92u l=2.92u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l11 lab=s}
C {lab_pin.sym} 1400 130 0 1 {name=l12 lab=in}
T {P1 = P2: unity gain at the clock} 1460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=P2 w=2.92u l=2.92u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l13 lab=s}
C {lab_pin.sym} 1800 130 0 1 {name=l14 lab=ret}
T {P2 13.3 fF: roll-off at f C2/(2 pi P2) = 300 kHz} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 100 0 0 {name=Cg w=16.277u l=16.277u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l15 lab=s}
C {lab_pin.sym} 2200 130 0 1 {name=l16 lab=gnd}
T {400 fF on the summing node: feedback factor under 1/29 in both phases} 2260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 100 0 0 {name=Cv w=25.767u l=25.767u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=l17 lab=vcms}
C {lab_pin.sym} 2600 130 0 1 {name=l18 lab=gnd}
T {1 pF local hold of vcms against plate charge} 2660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=S1n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=in}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=ph1}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=c}
C {lab_pin.sym} 20 400 0 1 {name=l22 lab=gnd}
T {ph1: C1 onto the input} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=S1p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l23 lab=in}
C {lab_pin.sym} 180 520 0 0 {name=l24 lab=ph1b}
C {lab_pin.sym} 220 490 0 1 {name=l25 lab=c}
C {lab_pin.sym} 220 520 0 1 {name=l26 lab=vdd}
T {equal to S1n} 260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=S2n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l27 lab=d}
C {lab_pin.sym} 580 400 0 0 {name=l28 lab=ph1}
C {lab_pin.sym} 620 430 0 1 {name=l29 lab=s}
C {lab_pin.sym} 620 400 0 1 {name=l30 lab=gnd}
T {ph1: C1 onto the summing node} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=S2p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l31 lab=d}
C {lab_pin.sym} 780 520 0 0 {name=l32 lab=ph1b}
C {lab_pin.sym} 820 490 0 1 {name=l33 lab=s}
C {lab_pin.sym} 820 520 0 1 {name=l34 lab=vdd}
T {equal to S2n} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=S3n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l35 lab=c}
C {lab_pin.sym} 1180 400 0 0 {name=l36 lab=ph2}
C {lab_pin.sym} 1220 430 0 1 {name=l37 lab=vcms}
C {lab_pin.sym} 1220 400 0 1 {name=l38 lab=gnd}
T {ph2: C1 plate to vcms, off the quiet vcm} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=S3p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 550 0 1 {name=l39 lab=c}
C {lab_pin.sym} 1380 520 0 0 {name=l40 lab=ph2b}
C {lab_pin.sym} 1420 490 0 1 {name=l41 lab=vcms}
C {lab_pin.sym} 1420 520 0 1 {name=l42 lab=vdd}
T {equal to S3n} 1460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=S4n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l43 lab=d}
C {lab_pin.sym} 1780 400 0 0 {name=l44 lab=ph2}
C {lab_pin.sym} 1820 430 0 1 {name=l45 lab=vcms}
C {lab_pin.sym} 1820 400 0 1 {name=l46 lab=gnd}
T {ph2: C1 plate to vcms} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 520 0 0 {name=S4p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 1 {name=l47 lab=d}
C {lab_pin.sym} 1980 520 0 0 {name=l48 lab=ph2b}
C {lab_pin.sym} 2020 490 0 1 {name=l49 lab=vcms}
C {lab_pin.sym} 2020 520 0 1 {name=l50 lab=vdd}
T {equal to S4n} 2060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=S5n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l51 lab=s}
C {lab_pin.sym} -20 750 0 0 {name=l52 lab=ph1}
C {lab_pin.sym} 20 780 0 1 {name=l53 lab=e}
C {lab_pin.sym} 20 750 0 1 {name=l54 lab=gnd}
T {ph1: C2 onto the summing node} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 870 0 0 {name=S5p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 900 0 1 {name=l55 lab=s}
C {lab_pin.sym} 180 870 0 0 {name=l56 lab=ph1b}
C {lab_pin.sym} 220 840 0 1 {name=l57 lab=e}
C {lab_pin.sym} 220 870 0 1 {name=l58 lab=vdd}
T {equal to S5n} 260 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=S6n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l59 lab=f}
C {lab_pin.sym} 580 750 0 0 {name=l60 lab=ph1}
C {lab_pin.sym} 620 780 0 1 {name=l61 lab=ret}
C {lab_pin.sym} 620 750 0 1 {name=l62 lab=gnd}
T {ph1: C2 onto the output} 660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 870 0 0 {name=S6p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 900 0 1 {name=l63 lab=f}
C {lab_pin.sym} 780 870 0 0 {name=l64 lab=ph1b}
C {lab_pin.sym} 820 840 0 1 {name=l65 lab=ret}
C {lab_pin.sym} 820 870 0 1 {name=l66 lab=vdd}
T {equal to S6n} 860 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=S7n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l67 lab=e}
C {lab_pin.sym} 1180 750 0 0 {name=l68 lab=ph2}
C {lab_pin.sym} 1220 780 0 1 {name=l69 lab=vcms}
C {lab_pin.sym} 1220 750 0 1 {name=l70 lab=gnd}
T {ph2: C2 plate to vcms} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 870 0 0 {name=S7p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 900 0 1 {name=l71 lab=e}
C {lab_pin.sym} 1380 870 0 0 {name=l72 lab=ph2b}
C {lab_pin.sym} 1420 840 0 1 {name=l73 lab=vcms}
C {lab_pin.sym} 1420 870 0 1 {name=l74 lab=vdd}
T {equal to S7n} 1460 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=S8n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l75 lab=f}
C {lab_pin.sym} 1780 750 0 0 {name=l76 lab=ph2}
C {lab_pin.sym} 1820 780 0 1 {name=l77 lab=vcms}
C {lab_pin.sym} 1820 750 0 1 {name=l78 lab=gnd}
T {ph2: C2 plate to vcms} 1860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 870 0 0 {name=S8p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 900 0 1 {name=l79 lab=f}
C {lab_pin.sym} 1980 870 0 0 {name=l80 lab=ph2b}
C {lab_pin.sym} 2020 840 0 1 {name=l81 lab=vcms}
C {lab_pin.sym} 2020 870 0 1 {name=l82 lab=vdd}
T {equal to S8n} 2060 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=S9n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l83 lab=s}
C {lab_pin.sym} -20 1100 0 0 {name=l84 lab=clr}
C {lab_pin.sym} 20 1130 0 1 {name=l85 lab=ret}
C {lab_pin.sym} 20 1100 0 1 {name=l86 lab=gnd}
T {clr: shorts P2 after each row} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1220 0 0 {name=S9p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1250 0 1 {name=l87 lab=s}
C {lab_pin.sym} 180 1220 0 0 {name=l88 lab=clrb}
C {lab_pin.sym} 220 1190 0 1 {name=l89 lab=ret}
C {lab_pin.sym} 220 1220 0 1 {name=l90 lab=vdd}
T {equal to S9n} 260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=D2n w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l91 lab=s}
C {lab_pin.sym} 580 1100 0 0 {name=l92 lab=ph1b}
C {lab_pin.sym} 620 1130 0 1 {name=l93 lab=s}
C {lab_pin.sym} 620 1100 0 1 {name=l94 lab=gnd}
T {half-size dummies of S2 on the summing node} 660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1220 0 0 {name=D2p w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1250 0 1 {name=l95 lab=s}
C {lab_pin.sym} 780 1220 0 0 {name=l96 lab=ph1}
C {lab_pin.sym} 820 1190 0 1 {name=l97 lab=s}
C {lab_pin.sym} 820 1220 0 1 {name=l98 lab=vdd}
T {equal to D2n} 860 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=D5n w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l99 lab=s}
C {lab_pin.sym} 1180 1100 0 0 {name=l100 lab=ph1b}
C {lab_pin.sym} 1220 1130 0 1 {name=l101 lab=s}
C {lab_pin.sym} 1220 1100 0 1 {name=l102 lab=gnd}
T {half-size dummies of S5 on the summing node} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1220 0 0 {name=D5p w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 1 {name=l103 lab=s}
C {lab_pin.sym} 1380 1220 0 0 {name=l104 lab=ph1}
C {lab_pin.sym} 1420 1190 0 1 {name=l105 lab=s}
C {lab_pin.sym} 1420 1220 0 1 {name=l106 lab=vdd}
T {equal to D5n} 1460 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=D9n w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l107 lab=s}
C {lab_pin.sym} 1780 1100 0 0 {name=l108 lab=clrb}
C {lab_pin.sym} 1820 1130 0 1 {name=l109 lab=s}
C {lab_pin.sym} 1820 1100 0 1 {name=l110 lab=gnd}
T {half-size dummies of S9 on the summing node} 1860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1220 0 0 {name=D9p w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 1 {name=l111 lab=s}
C {lab_pin.sym} 1980 1220 0 0 {name=l112 lab=clr}
C {lab_pin.sym} 2020 1190 0 1 {name=l113 lab=s}
C {lab_pin.sym} 2020 1220 0 1 {name=l114 lab=vdd}
T {equal to D9n} 2060 1260 0 0 0.2 0.2 {}
T {Generated by tools/schematics/feedback.py from its device list. Make changes there and redraw with make schematics.} -80 -380 0 0 0.3 0.3 {}
