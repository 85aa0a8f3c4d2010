v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=vcmd}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=fb}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=vb}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=az}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=azb}
C {opin.sym} -400 -280 0 0 {name=p9 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p10 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cazp w=25.6e-6 l=25.6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=cp}
T {C_az 0.99 pF, matches Cazn} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 0 0 0 {name=Cazn w=25.6e-6 l=25.6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 440 30 0 1 {name=l4 lab=fp}
T {C_az 0.99 pF, matches Cazp} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=Mrnp w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 860 0 0 0 {name=l6 lab=az}
C {lab_pin.sym} 900 30 0 1 {name=l7 lab=vb}
C {lab_pin.sym} 900 0 0 1 {name=l8 lab=gnd}
T {reset to vb, small for low injection} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=Mrpp w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 1300 0 0 0 {name=l10 lab=azb}
C {lab_pin.sym} 1340 -30 0 1 {name=l11 lab=vb}
C {lab_pin.sym} 1340 0 0 1 {name=l12 lab=vdd}
T {reset to vb, pmos half} 1370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=Mdnp w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1740 0 0 0 {name=l14 lab=azb}
C {lab_pin.sym} 1780 30 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 1780 0 0 1 {name=l16 lab=gnd}
T {dummy, about half of the reset nmos} 1810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=Mdpp w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 2180 0 0 0 {name=l18 lab=az}
C {lab_pin.sym} 2220 -30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 2220 0 0 1 {name=l20 lab=vdd}
T {dummy, about half of the reset pmos} 2250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=Mrnn w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=outn}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=az}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=gnd}
T {reset to vb, small for low injection} 50 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 220 0 0 {name=Mrpn w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 250 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 420 220 0 0 {name=l26 lab=azb}
C {lab_pin.sym} 460 190 0 1 {name=l27 lab=vb}
C {lab_pin.sym} 460 220 0 1 {name=l28 lab=vdd}
T {reset to vb, pmos half} 490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 220 0 0 {name=Mdnn w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 860 220 0 0 {name=l30 lab=azb}
C {lab_pin.sym} 900 250 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 900 220 0 1 {name=l32 lab=gnd}
T {dummy, about half of the reset nmos} 930 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 220 0 0 {name=Mdpn w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 250 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 1300 220 0 0 {name=l34 lab=az}
C {lab_pin.sym} 1340 190 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1340 220 0 1 {name=l36 lab=vdd}
T {dummy, about half of the reset pmos} 1370 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 220 0 0 {name=Mcn w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 190 0 1 {name=l37 lab=cp}
C {lab_pin.sym} 1740 220 0 0 {name=l38 lab=azd}
C {lab_pin.sym} 1780 250 0 1 {name=l39 lab=vcmd}
C {lab_pin.sym} 1780 220 0 1 {name=l40 lab=gnd}
T {plate to vcmd, 3 ns with 1 pF} 1810 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 220 0 0 {name=Mcp w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 250 0 1 {name=l41 lab=cp}
C {lab_pin.sym} 2180 220 0 0 {name=l42 lab=azdb}
C {lab_pin.sym} 2220 190 0 1 {name=l43 lab=vcmd}
C {lab_pin.sym} 2220 220 0 1 {name=l44 lab=vdd}
T {plate to vcmd, pmos half} 2250 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=Mvn w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l45 lab=cp}
C {lab_pin.sym} -20 440 0 0 {name=l46 lab=azdb}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=vref}
C {lab_pin.sym} 20 440 0 1 {name=l48 lab=gnd}
T {plate to vref after az} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 440 0 0 {name=Mvp w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l49 lab=cp}
C {lab_pin.sym} 420 440 0 0 {name=l50 lab=azd}
C {lab_pin.sym} 460 410 0 1 {name=l51 lab=vref}
C {lab_pin.sym} 460 440 0 1 {name=l52 lab=vdd}
T {plate to vref, pmos half} 490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 440 0 0 {name=Mfn1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 410 0 1 {name=l53 lab=fp}
C {lab_pin.sym} 860 440 0 0 {name=l54 lab=azd}
C {lab_pin.sym} 900 470 0 1 {name=l55 lab=fb}
C {lab_pin.sym} 900 440 0 1 {name=l56 lab=gnd}
T {twin of Mcn, keeps the sides equal} 930 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 440 0 0 {name=Mfp1 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 470 0 1 {name=l57 lab=fp}
C {lab_pin.sym} 1300 440 0 0 {name=l58 lab=azdb}
C {lab_pin.sym} 1340 410 0 1 {name=l59 lab=fb}
C {lab_pin.sym} 1340 440 0 1 {name=l60 lab=vdd}
T {twin of Mcp} 1370 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 440 0 0 {name=Mfn2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 410 0 1 {name=l61 lab=fp}
C {lab_pin.sym} 1740 440 0 0 {name=l62 lab=azdb}
C {lab_pin.sym} 1780 470 0 1 {name=l63 lab=fb}
C {lab_pin.sym} 1780 440 0 1 {name=l64 lab=gnd}
T {twin of Mvn} 1810 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 440 0 0 {name=Mfp2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l65 lab=fp}
C {lab_pin.sym} 2180 440 0 0 {name=l66 lab=azd}
C {lab_pin.sym} 2220 410 0 1 {name=l67 lab=fb}
C {lab_pin.sym} 2220 440 0 1 {name=l68 lab=vdd}
T {twin of Mvp} 2250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=Mdly1n w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=dl}
C {lab_pin.sym} -20 660 0 0 {name=l70 lab=az}
C {lab_pin.sym} 20 690 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 20 660 0 1 {name=l72 lab=gnd}
T {weak inverter, sets the delay} 50 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 660 0 0 {name=Mdly1p w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 690 0 1 {name=l73 lab=dl}
C {lab_pin.sym} 420 660 0 0 {name=l74 lab=az}
C {lab_pin.sym} 460 630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 460 660 0 1 {name=l76 lab=vdd}
T {weak inverter, pmos half} 490 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 660 0 0 {name=Cdly w=6e-6 l=6e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 880 630 0 1 {name=l77 lab=dl}
C {lab_pin.sym} 880 690 0 1 {name=l78 lab=gnd}
T {55 fF, plate moves about 45 ns after az falls} 930 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 660 0 0 {name=Minv2n w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 630 0 1 {name=l79 lab=azd}
C {lab_pin.sym} 1300 660 0 0 {name=l80 lab=dl}
C {lab_pin.sym} 1340 690 0 1 {name=l81 lab=gnd}
C {lab_pin.sym} 1340 660 0 1 {name=l82 lab=gnd}
T {restores the edge, long to limit crowbar} 1370 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 660 0 0 {name=Minv2p w=0.6u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 690 0 1 {name=l83 lab=azd}
C {lab_pin.sym} 1740 660 0 0 {name=l84 lab=dl}
C {lab_pin.sym} 1780 630 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1780 660 0 1 {name=l86 lab=vdd}
T {restores the edge, pmos half} 1810 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 660 0 0 {name=Minv3n w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 630 0 1 {name=l87 lab=azdb}
C {lab_pin.sym} 2180 660 0 0 {name=l88 lab=azd}
C {lab_pin.sym} 2220 690 0 1 {name=l89 lab=gnd}
C {lab_pin.sym} 2220 660 0 1 {name=l90 lab=gnd}
T {complement for the plate gates} 2250 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=Minv3p w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l91 lab=azdb}
C {lab_pin.sym} -20 880 0 0 {name=l92 lab=azd}
C {lab_pin.sym} 20 850 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l94 lab=vdd}
T {complement, pmos half} 50 920 0 0 0.2 0.2 {}
T {Generated by tools/schematics/cmd_sample.py from its device list. Make changes there and redraw with make schematics.} -400 -720 0 0 0.3 0.3 {}
