v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -340 0 0 {name=p4 lab=vb}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vcms}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ib_pri}
C {opin.sym} -400 -260 0 0 {name=p8 lab=ib_diff}
C {opin.sym} -400 -240 0 0 {name=p9 lab=ib_gain}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=isink}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mref0 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {iref diode, unit 1 of 4} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mref1 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {iref diode, unit 2 of 4} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Mref2 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {iref diode, unit 3 of 4} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mref3 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=iref}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {iref diode, unit 4 of 4} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mpri w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=ib_pri}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {one unit, 0.25 uA to primary} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=Mdiff w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=ib_diff}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 420 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vdd}
T {one unit, 0.25 uA to fb_diff} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=Mgain w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=ib_gain}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 820 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vdd}
T {one unit, 0.25 uA to fb_gain} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=Msnk0 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=nsink}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 1220 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
T {sink branch, unit 1 of 2} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=Msnk1 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=nsink}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {sink branch, unit 2 of 2} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=Mndio w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=nsink}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=nsink}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=gnd}
T {sink diode, long for matching} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=Msink w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=isink}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=nsink}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 820 400 0 1 {name=l44 lab=gnd}
T {sense-line sink 0.5 uA} 860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=Mrsrc w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l45 lab=r}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 1220 370 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=vdd}
T {replica branch, 0.25 uA} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mrd w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=g}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=g}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=r}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=r}
T {replica of the followers at their current density} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=Mgd0 w=20u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=g}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=g}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=gm}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=gnd}
T {gate stack, upper diode, sets vcm = 1.80 V at tt} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=Mgd1 w=20u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=gm}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=gm}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=gnd}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=gnd}
T {gate stack, lower diode} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=Mcm0 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l61 lab=vcm}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=iref}
C {lab_pin.sym} 1220 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
T {vcm follower bias, unit 1 of 2} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Mcm1 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l65 lab=vcm}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=iref}
C {lab_pin.sym} 20 770 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
T {vcm follower bias, unit 2 of 2} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=Mfcm w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l69 lab=gnd}
C {lab_pin.sym} 380 800 0 0 {name=l70 lab=g}
C {lab_pin.sym} 420 770 0 1 {name=l71 lab=vcm}
C {lab_pin.sym} 420 800 0 1 {name=l72 lab=vcm}
T {vcm follower, twice Mrd at 0.5 uA, 95 kOhm} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=Mcs0 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l73 lab=vcms}
C {lab_pin.sym} 780 800 0 0 {name=l74 lab=iref}
C {lab_pin.sym} 820 770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l76 lab=vdd}
T {vcms follower bias, 0.25 uA} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=Mfcs w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l77 lab=gnd}
C {lab_pin.sym} 1180 800 0 0 {name=l78 lab=g}
C {lab_pin.sym} 1220 770 0 1 {name=l79 lab=vcms}
C {lab_pin.sym} 1220 800 0 1 {name=l80 lab=vcms}
T {vcms follower, equal to Mrd, takes the plate charge} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Cg w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l81 lab=g}
C {lab_pin.sym} 0 1030 0 1 {name=l82 lab=gnd}
T {0.5 pF, keeps vcms kicks off the follower gate} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=Mvb0 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l83 lab=vb}
C {lab_pin.sym} 380 1000 0 0 {name=l84 lab=iref}
C {lab_pin.sym} 420 970 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l86 lab=vdd}
T {vb branch, unit 1 of 2} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=Mvb1 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l87 lab=vb}
C {lab_pin.sym} 780 1000 0 0 {name=l88 lab=iref}
C {lab_pin.sym} 820 970 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 820 1000 0 1 {name=l90 lab=vdd}
T {vb branch, unit 2 of 2} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=Mvbu w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l91 lab=vb}
C {lab_pin.sym} 1180 1000 0 0 {name=l92 lab=vb}
C {lab_pin.sym} 1220 1030 0 1 {name=l93 lab=vb_mid}
C {lab_pin.sym} 1220 1000 0 1 {name=l94 lab=gnd}
T {vb diode, 1.61 V stack at 0.5 uA} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=Mvbl w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l95 lab=vb_mid}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=vb_mid}
C {lab_pin.sym} 20 1230 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 20 1200 0 1 {name=l98 lab=gnd}
T {vb diode, lower} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=Cvb w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l99 lab=vb}
C {lab_pin.sym} 400 1230 0 1 {name=l100 lab=gnd}
T {2 pF, holds vb against az charge} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=Cvcm w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l101 lab=vcm}
C {lab_pin.sym} 800 1230 0 1 {name=l102 lab=gnd}
T {2 pF on vcm} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=Cvcms w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l103 lab=vcms}
C {lab_pin.sym} 1200 1230 0 1 {name=l104 lab=gnd}
T {2 pF, takes the plates' charge} 1260 1240 0 0 0.2 0.2 {}
T {Generated by tools/schematics/bias.py from its device list. Make changes there and redraw with make schematics.} -400 -520 0 0 0.3 0.3 {}
