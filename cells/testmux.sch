v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mloopp w=2u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=byp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=drive}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {loop gate, PMOS carries 2.6 to 3.3 V} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mloopn w=1u l=0.5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=bypb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=drive}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=gnd}
T {loop gate, NMOS half} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Mbypp w=2u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ain}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=bypb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=drive}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {bypass gate, ain to drive line} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mbypn w=1u l=0.5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ain}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=byp}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=drive}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=gnd}
T {bypass gate, NMOS half} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Msoutp w=4u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=sense}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=soutb}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=pad}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {sensor-out gate into 2 pF pad} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=Msoutn w=2u l=0.5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=sout}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=pad}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=gnd}
T {sensor-out gate, NMOS half} 460 240 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=l25 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=l26 lab=gnd}
C {iopin.sym} -400 -360 0 0 {name=l27 lab=ain}
C {iopin.sym} -400 -340 0 0 {name=l28 lab=out}
C {iopin.sym} -400 -320 0 0 {name=l29 lab=drive}
C {iopin.sym} -400 -300 0 0 {name=l30 lab=sense}
C {iopin.sym} -400 -280 0 0 {name=l31 lab=pad}
C {ipin.sym} -400 -260 0 0 {name=l32 lab=byp}
C {ipin.sym} -400 -240 0 0 {name=l33 lab=bypb}
C {ipin.sym} -400 -220 0 0 {name=l34 lab=sout}
C {ipin.sym} -400 -200 0 0 {name=l35 lab=soutb}
