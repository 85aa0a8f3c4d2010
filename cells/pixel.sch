v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mdrive w=4u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=anode}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {M_drive: IC about 0.1 at 10 nA, gm/I 24 /V} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cstore w=13u l=13u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=gate}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=vdd}
T {C_store 255 fF to vdd, holds the gate} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Mdrv w=1u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=drive}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=drvb}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=vdd}
T {drive switch, PMOS for a line near vdd} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mdrvd w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=gate}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=drv}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vdd}
T {half-size dummy, opposite phase} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mrst w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=rstb}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=vdd}
T {reset to vdd, small to keep injection low} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=Csense w=17.5u l=17.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 400 170 0 1 {name=l19 lab=pd}
C {lab_pin.sym} 400 230 0 1 {name=l20 lab=gnd}
T {sense cap 466 fF, 0.2 V swing at full scale} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=Mfollow w=2u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=src}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=gnd}
T {follower, 0.5 uA sink, gain about 0.85} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=Mseln w=1u l=0.5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=src}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=sel}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=sense}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=gnd}
T {row select, NMOS half of the gate} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=Mselp w=2u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=src}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=sense}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=vdd}
T {row select, PMOS passes the 2.5 V line} 60 440 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=l33 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=l34 lab=gnd}
C {iopin.sym} -400 -360 0 0 {name=l35 lab=drive}
C {iopin.sym} -400 -340 0 0 {name=l36 lab=sense}
C {iopin.sym} -400 -320 0 0 {name=l37 lab=anode}
C {iopin.sym} -400 -300 0 0 {name=l38 lab=pd}
C {ipin.sym} -400 -280 0 0 {name=l39 lab=drv}
C {ipin.sym} -400 -260 0 0 {name=l40 lab=drvb}
C {ipin.sym} -400 -240 0 0 {name=l41 lab=rst}
C {ipin.sym} -400 -220 0 0 {name=l42 lab=rstb}
C {ipin.sym} -400 -200 0 0 {name=l43 lab=sel}
C {ipin.sym} -400 -180 0 0 {name=l44 lab=selb}
