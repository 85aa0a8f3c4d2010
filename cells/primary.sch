v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -440 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=hold}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=holdb}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=lead}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mbias w=5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {ibias diode, 5 units of 50 nA} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=Mpref w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 460 30 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 460 0 0 1 {name=l8 lab=gnd}
T {0.4 unit of ibias, 20 nA to the pmos reference} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=Mpdio w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 900 0 0 1 {name=l12 lab=vdd}
T {pmos reference unit, 20 nA} 930 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=Mtail w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l13 lab=s}
C {lab_pin.sym} 1300 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1340 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=vdd}
T {pair tail, 4 units, 80 nA} 1370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 0 0 0 {name=Mload2 w=19u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l17 lab=g2}
C {lab_pin.sym} 1740 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1780 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l20 lab=vdd}
T {second stage load, 19 units, 380 nA} 1810 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=Mosrc w=21u l=4u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l21 lab=out}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 2220 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2220 0 0 1 {name=l24 lab=vdd}
T {follower pull-up, 21 units, 420 nA} 2250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=Mefn w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=en}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {follower bias, half unit, 10 nA} 50 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 220 0 0 {name=Mefp w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 250 0 1 {name=l29 lab=ep}
C {lab_pin.sym} 420 220 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 460 190 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 460 220 0 1 {name=l32 lab=vdd}
T {follower bias, half unit, 10 nA} 490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 220 0 0 {name=Mdsrc1 w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 250 0 1 {name=l33 lab=dmps}
C {lab_pin.sym} 860 220 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 900 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 900 220 0 1 {name=l36 lab=vdd}
T {dump bias, two half units in series, 5 nA} 930 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 220 0 0 {name=Mdsrc2 w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 250 0 1 {name=l37 lab=dmp}
C {lab_pin.sym} 1300 220 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1340 190 0 1 {name=l39 lab=dmps}
C {lab_pin.sym} 1340 220 0 1 {name=l40 lab=vdd}
T {dump bias, series half} 1370 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 220 0 0 {name=Minp w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 250 0 1 {name=l41 lab=d1}
C {lab_pin.sym} 1740 220 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 1780 190 0 1 {name=l43 lab=s}
C {lab_pin.sym} 1780 220 0 1 {name=l44 lab=s}
T {weak inversion, 40 um2 for pair offset 1 mV} 1810 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 220 0 0 {name=Minn w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 250 0 1 {name=l45 lab=d2}
C {lab_pin.sym} 2180 220 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 2220 190 0 1 {name=l47 lab=s}
C {lab_pin.sym} 2220 220 0 1 {name=l48 lab=s}
T {matches Minp, well on the tail node} 2250 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=Minvd w=4u l=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=d1}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=d1}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=gnd}
T {side 1 diode, 40 um2 for matching} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 440 0 0 {name=Minvm w=4u l=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 410 0 1 {name=l53 lab=e1c}
C {lab_pin.sym} 420 440 0 0 {name=l54 lab=d1}
C {lab_pin.sym} 460 470 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 460 440 0 1 {name=l56 lab=gnd}
T {1:1 copy of side 1 toward the pmos divider} 490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 440 0 0 {name=Mpdivd w=16u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l57 lab=e1}
C {lab_pin.sym} 860 440 0 0 {name=l58 lab=e1}
C {lab_pin.sym} 900 410 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 900 440 0 1 {name=l60 lab=vdd}
T {pmos divider diode, 4 fingers of one unit} 930 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 440 0 0 {name=Mpdivs1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 470 0 1 {name=l61 lab=ps1}
C {lab_pin.sym} 1300 440 0 0 {name=l62 lab=e1}
C {lab_pin.sym} 1340 410 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1340 440 0 1 {name=l64 lab=vdd}
T {stack unit 1 of 6, divides side 1 by 24} 1370 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 440 0 0 {name=Mpdivs2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 470 0 1 {name=l65 lab=ps2}
C {lab_pin.sym} 1740 440 0 0 {name=l66 lab=e1}
C {lab_pin.sym} 1780 410 0 1 {name=l67 lab=ps1}
C {lab_pin.sym} 1780 440 0 1 {name=l68 lab=vdd}
T {stack unit 2 of 6, divides side 1 by 24} 1810 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 440 0 0 {name=Mpdivs3 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l69 lab=ps3}
C {lab_pin.sym} 2180 440 0 0 {name=l70 lab=e1}
C {lab_pin.sym} 2220 410 0 1 {name=l71 lab=ps2}
C {lab_pin.sym} 2220 440 0 1 {name=l72 lab=vdd}
T {stack unit 3 of 6, divides side 1 by 24} 2250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=Mpdivs4 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=ps4}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=e1}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=ps3}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=vdd}
T {stack unit 4 of 6, divides side 1 by 24} 50 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 660 0 0 {name=Mpdivs5 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 690 0 1 {name=l77 lab=ps5}
C {lab_pin.sym} 420 660 0 0 {name=l78 lab=e1}
C {lab_pin.sym} 460 630 0 1 {name=l79 lab=ps4}
C {lab_pin.sym} 460 660 0 1 {name=l80 lab=vdd}
T {stack unit 5 of 6, divides side 1 by 24} 490 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 660 0 0 {name=Mpdivs6 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 690 0 1 {name=l81 lab=pso}
C {lab_pin.sym} 860 660 0 0 {name=l82 lab=e1}
C {lab_pin.sym} 900 630 0 1 {name=l83 lab=ps5}
C {lab_pin.sym} 900 660 0 1 {name=l84 lab=vdd}
T {stack unit 6 of 6, divides side 1 by 24} 930 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 660 0 0 {name=Mcasp w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 690 0 1 {name=l85 lab=n1}
C {lab_pin.sym} 1300 660 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 1340 630 0 1 {name=l87 lab=pso}
C {lab_pin.sym} 1340 660 0 1 {name=l88 lab=vdd}
T {cascode, holds the stack drain near e1} 1370 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 660 0 0 {name=Mcasn w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 1 {name=l89 lab=e1}
C {lab_pin.sym} 1740 660 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 1780 690 0 1 {name=l91 lab=e1c}
C {lab_pin.sym} 1780 660 0 1 {name=l92 lab=gnd}
T {cascode, holds the Minvm drain near d1} 1810 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 660 0 0 {name=Mvcsrc w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 690 0 1 {name=l93 lab=vcn}
C {lab_pin.sym} 2180 660 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 2220 630 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2220 660 0 1 {name=l96 lab=vdd}
T {half unit, 10 nA for the cascode bias} 2250 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=Mvcn1 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=vcn}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=vcn1}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=gnd}
T {cascode bias diode, vcn about 1.2 V} 50 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 880 0 0 {name=Mvcn2 w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 850 0 1 {name=l101 lab=vcn1}
C {lab_pin.sym} 420 880 0 0 {name=l102 lab=vcn1}
C {lab_pin.sym} 460 910 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 460 880 0 1 {name=l104 lab=gnd}
T {cascode bias diode, lower} 490 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 880 0 0 {name=Mvpsnk1 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 850 0 1 {name=l105 lab=vcp}
C {lab_pin.sym} 860 880 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 900 910 0 1 {name=l107 lab=vcps}
C {lab_pin.sym} 900 880 0 1 {name=l108 lab=gnd}
T {10 nA sink for the pmos cascode bias} 930 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 880 0 0 {name=Mvpsnk2 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 850 0 1 {name=l109 lab=vcps}
C {lab_pin.sym} 1300 880 0 0 {name=l110 lab=ibias}
C {lab_pin.sym} 1340 910 0 1 {name=l111 lab=gnd}
C {lab_pin.sym} 1340 880 0 1 {name=l112 lab=gnd}
T {10 nA sink, series half} 1370 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 880 0 0 {name=Mvcp1 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 910 0 1 {name=l113 lab=vcp1}
C {lab_pin.sym} 1740 880 0 0 {name=l114 lab=vcp1}
C {lab_pin.sym} 1780 850 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1780 880 0 1 {name=l116 lab=vdd}
T {cascode bias diode, vcp about 1.7 V} 1810 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 880 0 0 {name=Mvcp2 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 910 0 1 {name=l117 lab=vcp}
C {lab_pin.sym} 2180 880 0 0 {name=l118 lab=vcp}
C {lab_pin.sym} 2220 850 0 1 {name=l119 lab=vcp1}
C {lab_pin.sym} 2220 880 0 1 {name=l120 lab=vdd}
T {cascode bias diode, lower} 2250 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=Mndivd w=24u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=d2}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=d2}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=gnd}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=gnd}
T {nmos divider diode, 4 fingers of one unit} 50 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1100 0 0 {name=Mndivs1 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1070 0 1 {name=l125 lab=n1}
C {lab_pin.sym} 420 1100 0 0 {name=l126 lab=d2}
C {lab_pin.sym} 460 1130 0 1 {name=l127 lab=ns1}
C {lab_pin.sym} 460 1100 0 1 {name=l128 lab=gnd}
T {stack unit 1 of 6, divides side 2 by 24} 490 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1100 0 0 {name=Mndivs2 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1070 0 1 {name=l129 lab=ns1}
C {lab_pin.sym} 860 1100 0 0 {name=l130 lab=d2}
C {lab_pin.sym} 900 1130 0 1 {name=l131 lab=ns2}
C {lab_pin.sym} 900 1100 0 1 {name=l132 lab=gnd}
T {stack unit 2 of 6, divides side 2 by 24} 930 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1100 0 0 {name=Mndivs3 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1070 0 1 {name=l133 lab=ns2}
C {lab_pin.sym} 1300 1100 0 0 {name=l134 lab=d2}
C {lab_pin.sym} 1340 1130 0 1 {name=l135 lab=ns3}
C {lab_pin.sym} 1340 1100 0 1 {name=l136 lab=gnd}
T {stack unit 3 of 6, divides side 2 by 24} 1370 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1100 0 0 {name=Mndivs4 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 1 {name=l137 lab=ns3}
C {lab_pin.sym} 1740 1100 0 0 {name=l138 lab=d2}
C {lab_pin.sym} 1780 1130 0 1 {name=l139 lab=ns4}
C {lab_pin.sym} 1780 1100 0 1 {name=l140 lab=gnd}
T {stack unit 4 of 6, divides side 2 by 24} 1810 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1100 0 0 {name=Mndivs5 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l141 lab=ns4}
C {lab_pin.sym} 2180 1100 0 0 {name=l142 lab=d2}
C {lab_pin.sym} 2220 1130 0 1 {name=l143 lab=ns5}
C {lab_pin.sym} 2220 1100 0 1 {name=l144 lab=gnd}
T {stack unit 5 of 6, divides side 2 by 24} 2250 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=Mndivs6 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=ns5}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=d2}
C {lab_pin.sym} 20 1350 0 1 {name=l147 lab=gnd}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=gnd}
T {stack unit 6 of 6, divides side 2 by 24} 50 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1320 0 0 {name=Mdzc1 w=2u l=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1290 0 1 {name=l149 lab=t1}
C {lab_pin.sym} 420 1320 0 0 {name=l150 lab=d1}
C {lab_pin.sym} 460 1350 0 1 {name=l151 lab=gnd}
C {lab_pin.sym} 460 1320 0 1 {name=l152 lab=gnd}
T {side 1 copy at 1/2, excess detector} 490 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1320 0 0 {name=Mdzc2 w=2u l=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1290 0 1 {name=l153 lab=t2}
C {lab_pin.sym} 860 1320 0 0 {name=l154 lab=d1}
C {lab_pin.sym} 900 1350 0 1 {name=l155 lab=gnd}
C {lab_pin.sym} 900 1320 0 1 {name=l156 lab=gnd}
T {side 1 copy at 1/2, excess detector} 930 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1320 0 0 {name=Mdzth1 w=2u l=4.9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1350 0 1 {name=l157 lab=t1}
C {lab_pin.sym} 1300 1320 0 0 {name=l158 lab=pb}
C {lab_pin.sym} 1340 1290 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1340 1320 0 1 {name=l160 lab=vdd}
T {threshold 0.9 of the tail at 1/2 scale: boost above 9% FS of error} 1370 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1320 0 0 {name=Mdzth2a w=2u l=21.7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1350 0 1 {name=l161 lab=t2a}
C {lab_pin.sym} 1740 1320 0 0 {name=l162 lab=pb}
C {lab_pin.sym} 1780 1290 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1780 1320 0 1 {name=l164 lab=vdd}
T {threshold 0.1 of the tail at 1/2 scale} 1810 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1320 0 0 {name=Mdzth2b w=2u l=21.7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1350 0 1 {name=l165 lab=t2}
C {lab_pin.sym} 2180 1320 0 0 {name=l166 lab=pb}
C {lab_pin.sym} 2220 1290 0 1 {name=l167 lab=t2a}
C {lab_pin.sym} 2220 1320 0 1 {name=l168 lab=vdd}
T {threshold 0.1, series half} 2250 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=Mdzd1 w=4u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l169 lab=t1}
C {lab_pin.sym} -20 1540 0 0 {name=l170 lab=t1}
C {lab_pin.sym} 20 1510 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l172 lab=vdd}
T {takes the side 1 excess} 50 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1540 0 0 {name=Mdze1 w=13.5u l=0.5u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1570 0 1 {name=l173 lab=en}
C {lab_pin.sym} 420 1540 0 0 {name=l174 lab=t1}
C {lab_pin.sym} 460 1510 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 460 1540 0 1 {name=l176 lab=vdd}
T {excess times 13 feeds the boost 1 follower} 490 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1540 0 0 {name=Mdzd2 w=4u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1510 0 1 {name=l177 lab=t2}
C {lab_pin.sym} 860 1540 0 0 {name=l178 lab=t2}
C {lab_pin.sym} 900 1570 0 1 {name=l179 lab=gnd}
C {lab_pin.sym} 900 1540 0 1 {name=l180 lab=gnd}
T {takes the side 2 excess} 930 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1540 0 0 {name=Mdze2n w=10u l=1u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1510 0 1 {name=l181 lab=e2d}
C {lab_pin.sym} 1300 1540 0 0 {name=l182 lab=t2}
C {lab_pin.sym} 1340 1570 0 1 {name=l183 lab=gnd}
C {lab_pin.sym} 1340 1540 0 1 {name=l184 lab=gnd}
T {excess times 5} 1370 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1540 0 0 {name=Mdze2d w=4u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1570 0 1 {name=l185 lab=e2d}
C {lab_pin.sym} 1740 1540 0 0 {name=l186 lab=e2d}
C {lab_pin.sym} 1780 1510 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1780 1540 0 1 {name=l188 lab=vdd}
T {diode of the boost 2 supply} 1810 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1540 0 0 {name=Mdze2 w=22u l=2u ng=22 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l189 lab=ep}
C {lab_pin.sym} 2180 1540 0 0 {name=l190 lab=e2d}
C {lab_pin.sym} 2220 1510 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2220 1540 0 1 {name=l192 lab=vdd}
T {times 5.5 feeds the boost 2 follower} 2250 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=Mfln w=30u l=1u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l193 lab=gnd}
C {lab_pin.sym} -20 1760 0 0 {name=l194 lab=inn}
C {lab_pin.sym} 20 1730 0 1 {name=l195 lab=en}
C {lab_pin.sym} 20 1760 0 1 {name=l196 lab=en}
T {follower of inn, W/L 30, sets the boost onset} 50 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1760 0 0 {name=Mflp w=30u l=1u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1790 0 1 {name=l197 lab=gnd}
C {lab_pin.sym} 420 1760 0 0 {name=l198 lab=inp}
C {lab_pin.sym} 460 1730 0 1 {name=l199 lab=ep}
C {lab_pin.sym} 460 1760 0 1 {name=l200 lab=ep}
T {follower of inp, W/L 30, sets the boost onset} 490 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1760 0 0 {name=Mbst1 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1790 0 1 {name=l201 lab=n1}
C {lab_pin.sym} 860 1760 0 0 {name=l202 lab=inp}
C {lab_pin.sym} 900 1730 0 1 {name=l203 lab=en}
C {lab_pin.sym} 900 1760 0 1 {name=l204 lab=en}
T {W/L 1, 1/30 of the follower: onset near 0.15 V, 0.3 nA idle} 930 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1760 0 0 {name=Mbst2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1790 0 1 {name=l205 lab=kb}
C {lab_pin.sym} 1300 1760 0 0 {name=l206 lab=inn}
C {lab_pin.sym} 1340 1730 0 1 {name=l207 lab=ep}
C {lab_pin.sym} 1340 1760 0 1 {name=l208 lab=ep}
T {matches Mbst1, the dimming boost} 1370 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1760 0 0 {name=Mkbd w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1730 0 1 {name=l209 lab=kb}
C {lab_pin.sym} 1740 1760 0 0 {name=l210 lab=kb}
C {lab_pin.sym} 1780 1790 0 1 {name=l211 lab=gnd}
C {lab_pin.sym} 1780 1760 0 1 {name=l212 lab=gnd}
T {boost 2 diode, long for low DIBL} 1810 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1760 0 0 {name=Mkbo w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1730 0 1 {name=l213 lab=n1}
C {lab_pin.sym} 2180 1760 0 0 {name=l214 lab=kb}
C {lab_pin.sym} 2220 1790 0 1 {name=l215 lab=gnd}
C {lab_pin.sym} 2220 1760 0 1 {name=l216 lab=gnd}
T {boost 2 mirror out of the Miller node} 2250 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1980 0 0 {name=Mhn w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l217 lab=x}
C {lab_pin.sym} -20 1980 0 0 {name=l218 lab=holdb}
C {lab_pin.sym} 20 2010 0 1 {name=l219 lab=n1}
C {lab_pin.sym} 20 1980 0 1 {name=l220 lab=gnd}
T {integrate gate, small for low injection} 50 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1980 0 0 {name=Mhp w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2010 0 1 {name=l221 lab=x}
C {lab_pin.sym} 420 1980 0 0 {name=l222 lab=hold}
C {lab_pin.sym} 460 1950 0 1 {name=l223 lab=n1}
C {lab_pin.sym} 460 1980 0 1 {name=l224 lab=vdd}
T {integrate gate, pmos half} 490 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1980 0 0 {name=Mhdn w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1950 0 1 {name=l225 lab=x}
C {lab_pin.sym} 860 1980 0 0 {name=l226 lab=hold}
C {lab_pin.sym} 900 2010 0 1 {name=l227 lab=x}
C {lab_pin.sym} 900 1980 0 1 {name=l228 lab=gnd}
T {dummy, half of Mhn, cancels its charge on x} 930 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1980 0 0 {name=Mhdp w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2010 0 1 {name=l229 lab=x}
C {lab_pin.sym} 1300 1980 0 0 {name=l230 lab=holdb}
C {lab_pin.sym} 1340 1950 0 1 {name=l231 lab=x}
C {lab_pin.sym} 1340 1980 0 1 {name=l232 lab=vdd}
T {dummy, half of Mhp} 1370 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1980 0 0 {name=Mdn w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1950 0 1 {name=l233 lab=dmp}
C {lab_pin.sym} 1740 1980 0 0 {name=l234 lab=hold}
C {lab_pin.sym} 1780 2010 0 1 {name=l235 lab=n1}
C {lab_pin.sym} 1780 1980 0 1 {name=l236 lab=gnd}
T {dump gate, steers n1 away while held} 1810 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1980 0 0 {name=Mdp w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2010 0 1 {name=l237 lab=dmp}
C {lab_pin.sym} 2180 1980 0 0 {name=l238 lab=holdb}
C {lab_pin.sym} 2220 1950 0 1 {name=l239 lab=n1}
C {lab_pin.sym} 2220 1980 0 1 {name=l240 lab=vdd}
T {dump gate, pmos half} 2250 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=Mdump w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l241 lab=dmp}
C {lab_pin.sym} -20 2200 0 0 {name=l242 lab=dmp}
C {lab_pin.sym} 20 2230 0 1 {name=l243 lab=gnd}
C {lab_pin.sym} 20 2200 0 1 {name=l244 lab=gnd}
T {Mstage2 replica at 5 nA, keeps n1 near x} 50 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2200 0 0 {name=Mstage2 w=20u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2170 0 1 {name=l245 lab=g2}
C {lab_pin.sym} 420 2200 0 0 {name=l246 lab=x}
C {lab_pin.sym} 460 2230 0 1 {name=l247 lab=gnd}
C {lab_pin.sym} 460 2200 0 1 {name=l248 lab=gnd}
T {W/L 10 at 380 nA, gm2 10 uS} 490 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 880 2200 0 0 {name=Rz w=0.5e-6 l=120e-6 m=1 b=0 model=rhigh body=gnd spiceprefix=X}
C {lab_pin.sym} 880 2170 0 1 {name=l249 lab=x}
C {lab_pin.sym} 880 2230 0 1 {name=l250 lab=xz}
T {355 kOhm, Miller zero to the LHP near 120 kHz} 930 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 2200 0 0 {name=Cc w=57.7e-6 l=57.7e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l251 lab=xz}
C {lab_pin.sym} 1320 2230 0 1 {name=l252 lab=g2}
T {5.0 pF, f_u1 about 1 kHz} 1370 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 2200 0 0 {name=Clead w=11.5e-6 l=11.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1760 2170 0 1 {name=l253 lab=lead}
C {lab_pin.sym} 1760 2230 0 1 {name=l254 lab=x}
T {200 fF from fb: drive backs off while the OLED charges} 1810 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2200 0 0 {name=Mfollow w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2230 0 1 {name=l255 lab=gnd}
C {lab_pin.sym} 2180 2200 0 0 {name=l256 lab=g2}
C {lab_pin.sym} 2220 2170 0 1 {name=l257 lab=out}
C {lab_pin.sym} 2220 2200 0 1 {name=l258 lab=out}
T {follower, own well, gm 10 uS drives 2 pF} 2250 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2420 0 0 {name=Mrep w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l259 lab=c}
C {lab_pin.sym} -20 2420 0 0 {name=l260 lab=out}
C {lab_pin.sym} 20 2390 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 20 2420 0 1 {name=l262 lab=vdd}
T {replica of M_drive, w and l equal} 50 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 2420 0 0 {name=Mcsnk w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2390 0 1 {name=l263 lab=c}
C {lab_pin.sym} 420 2420 0 0 {name=l264 lab=ibias}
C {lab_pin.sym} 460 2450 0 1 {name=l265 lab=gnd}
C {lab_pin.sym} 460 2420 0 1 {name=l266 lab=gnd}
T {0.4 unit of ibias, 20 nA clamp level} 490 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2420 0 0 {name=Mcdio w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2390 0 1 {name=l267 lab=c}
C {lab_pin.sym} 860 2420 0 0 {name=l268 lab=c}
C {lab_pin.sym} 900 2450 0 1 {name=l269 lab=gnd}
C {lab_pin.sym} 900 2420 0 1 {name=l270 lab=gnd}
T {takes the replica current above 20 nA} 930 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 2420 0 0 {name=Mcout w=5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2390 0 1 {name=l271 lab=x}
C {lab_pin.sym} 1300 2420 0 0 {name=l272 lab=c}
C {lab_pin.sym} 1340 2450 0 1 {name=l273 lab=gnd}
C {lab_pin.sym} 1340 2420 0 1 {name=l274 lab=gnd}
T {clamp excess times 10 out of x} 1370 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2420 0 0 {name=Mckill w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2390 0 1 {name=l275 lab=cq}
C {lab_pin.sym} 1740 2420 0 0 {name=l276 lab=c}
C {lab_pin.sym} 1780 2450 0 1 {name=l277 lab=gnd}
C {lab_pin.sym} 1780 2420 0 1 {name=l278 lab=gnd}
T {clamp excess copy} 1810 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2420 0 0 {name=Mckd w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2450 0 1 {name=l279 lab=cq}
C {lab_pin.sym} 2180 2420 0 0 {name=l280 lab=cq}
C {lab_pin.sym} 2220 2390 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 2220 2420 0 1 {name=l282 lab=vdd}
T {diode of the boost kill} 2250 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2640 0 0 {name=Mckr1 w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l283 lab=cqs}
C {lab_pin.sym} -20 2640 0 0 {name=l284 lab=pb}
C {lab_pin.sym} 20 2610 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 20 2640 0 1 {name=l286 lab=vdd}
T {5 nA pull-up, releases the kill as the clamp lets go} 50 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2640 0 0 {name=Mckr2 w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2670 0 1 {name=l287 lab=cq}
C {lab_pin.sym} 420 2640 0 0 {name=l288 lab=pb}
C {lab_pin.sym} 460 2610 0 1 {name=l289 lab=cqs}
C {lab_pin.sym} 460 2640 0 1 {name=l290 lab=vdd}
T {pull-up, series half} 490 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2640 0 0 {name=Mcko w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2670 0 1 {name=l291 lab=t1}
C {lab_pin.sym} 860 2640 0 0 {name=l292 lab=cq}
C {lab_pin.sym} 900 2610 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 900 2640 0 1 {name=l294 lab=vdd}
T {excess above 5 nA into t1, trims boost 1 in proportion} 930 2680 0 0 0.2 0.2 {}
T {Generated by tools/schematics/primary.py from its device list. Make changes there and redraw with make schematics.} -400 -720 0 0 0.3 0.3 {}
