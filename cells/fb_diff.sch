v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fb_diff  switched-capacitor differentiator of the sense line} 0 -260 0 0 0.35 0.35 {}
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
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=Cd w=36.462u l=36.462u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l7 lab=s}
C {lab_pin.sym} 600 130 0 1 {name=l8 lab=in}
T {C_d 2 pF: tau_d = C_d/(f C_sc) = 10 us at 5 MHz} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Cf w=7.25u l=7.25u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l9 lab=s}
C {lab_pin.sym} 1000 130 0 1 {name=l10 lab=ret}
T {C_f 80 fF: pole 400 kHz, keeps the averaged loop above 60 deg} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=Csc w=5.111u l=5.111u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l11 lab=a}
C {lab_pin.sym} 1400 130 0 1 {name=l12 lab=b}
T {C_sc 40 fF switched resistor, 5 MOhm at 5 MHz} 1460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=Cv w=25.767u l=25.767u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l13 lab=vcms}
C {lab_pin.sym} 1800 130 0 1 {name=l14 lab=gnd}
T {1 pF local hold of vcms against plate charge} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=S1n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l15 lab=s}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=ph1}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=a}
C {lab_pin.sym} 20 400 0 1 {name=l18 lab=gnd}
T {ph1: C_sc onto the summing node, 0.6/0.45 for small charge} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=S1p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l19 lab=s}
C {lab_pin.sym} 180 520 0 0 {name=l20 lab=ph1b}
C {lab_pin.sym} 220 490 0 1 {name=l21 lab=a}
C {lab_pin.sym} 220 520 0 1 {name=l22 lab=vdd}
T {equal to S1n} 260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=S2n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l23 lab=b}
C {lab_pin.sym} 580 400 0 0 {name=l24 lab=ph1}
C {lab_pin.sym} 620 430 0 1 {name=l25 lab=ret}
C {lab_pin.sym} 620 400 0 1 {name=l26 lab=gnd}
T {ph1: C_sc onto the output} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=S2p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l27 lab=b}
C {lab_pin.sym} 780 520 0 0 {name=l28 lab=ph1b}
C {lab_pin.sym} 820 490 0 1 {name=l29 lab=ret}
C {lab_pin.sym} 820 520 0 1 {name=l30 lab=vdd}
T {equal to S2n} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=S3n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l31 lab=a}
C {lab_pin.sym} 1180 400 0 0 {name=l32 lab=ph2}
C {lab_pin.sym} 1220 430 0 1 {name=l33 lab=vcms}
C {lab_pin.sym} 1220 400 0 1 {name=l34 lab=gnd}
T {ph2: C_sc plate to vcms, off the quiet vcm} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=S3p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 550 0 1 {name=l35 lab=a}
C {lab_pin.sym} 1380 520 0 0 {name=l36 lab=ph2b}
C {lab_pin.sym} 1420 490 0 1 {name=l37 lab=vcms}
C {lab_pin.sym} 1420 520 0 1 {name=l38 lab=vdd}
T {equal to S3n} 1460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=S4n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l39 lab=b}
C {lab_pin.sym} 1780 400 0 0 {name=l40 lab=ph2}
C {lab_pin.sym} 1820 430 0 1 {name=l41 lab=vcms}
C {lab_pin.sym} 1820 400 0 1 {name=l42 lab=gnd}
T {ph2: C_sc plate to vcms} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 520 0 0 {name=S4p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 1 {name=l43 lab=b}
C {lab_pin.sym} 1980 520 0 0 {name=l44 lab=ph2b}
C {lab_pin.sym} 2020 490 0 1 {name=l45 lab=vcms}
C {lab_pin.sym} 2020 520 0 1 {name=l46 lab=vdd}
T {equal to S4n} 2060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=S5n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l47 lab=s}
C {lab_pin.sym} -20 750 0 0 {name=l48 lab=clr}
C {lab_pin.sym} 20 780 0 1 {name=l49 lab=ret}
C {lab_pin.sym} 20 750 0 1 {name=l50 lab=gnd}
T {clr: shorts C_f after each row} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 870 0 0 {name=S5p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 900 0 1 {name=l51 lab=s}
C {lab_pin.sym} 180 870 0 0 {name=l52 lab=clrb}
C {lab_pin.sym} 220 840 0 1 {name=l53 lab=ret}
C {lab_pin.sym} 220 870 0 1 {name=l54 lab=vdd}
T {equal to S5n} 260 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=D1n w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l55 lab=s}
C {lab_pin.sym} 580 750 0 0 {name=l56 lab=ph1b}
C {lab_pin.sym} 620 780 0 1 {name=l57 lab=s}
C {lab_pin.sym} 620 750 0 1 {name=l58 lab=gnd}
T {half-size dummies of S1 on the summing node} 660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 870 0 0 {name=D1p w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 900 0 1 {name=l59 lab=s}
C {lab_pin.sym} 780 870 0 0 {name=l60 lab=ph1}
C {lab_pin.sym} 820 840 0 1 {name=l61 lab=s}
C {lab_pin.sym} 820 870 0 1 {name=l62 lab=vdd}
T {equal to D1n} 860 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=D5n w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l63 lab=s}
C {lab_pin.sym} 1180 750 0 0 {name=l64 lab=clrb}
C {lab_pin.sym} 1220 780 0 1 {name=l65 lab=s}
C {lab_pin.sym} 1220 750 0 1 {name=l66 lab=gnd}
T {half-size dummies of S5 on the summing node} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 870 0 0 {name=D5p w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 900 0 1 {name=l67 lab=s}
C {lab_pin.sym} 1380 870 0 0 {name=l68 lab=clr}
C {lab_pin.sym} 1420 840 0 1 {name=l69 lab=s}
C {lab_pin.sym} 1420 870 0 1 {name=l70 lab=vdd}
T {equal to D5n} 1460 910 0 0 0.2 0.2 {}
T {Time average of the chain on a falling slope s of the sense line
(ideal op-amps, d1 = 0.45 and d2 = 0.55 are the shares of the period
with ph1 high and low, q = C_sc/C_f, G = C1/C2 of fb_gain):
  out: mean(out - vcm) = tau_d s k_diff,
       k_diff = 1 + q/2 (d2^2 - d1^2/(1 + q)) = 1.0419
  fb:  mean(vcm - fb) = tau_d G s k_avg,
       k_avg = 1 + q/(2G) (P1/P2 d2^2 - (P1 + C1)/(P2 + C2) d1^2/(1 + q)) = 0.9926
tau_d = 10 us, G = 28. fb_gain samples this output at the end of ph1,
where it equals tau_d s exactly, so the chain follows k_avg, not k_diff.} 0 1100 0 0 0.22 0.22 {}
T {Generated by tools/schematics/feedback.py from its device list. Make changes there and redraw with make schematics.} -80 -380 0 0 0.3 0.3 {}
