v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=IN}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=VDD}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=VS}
C {iopin.sym} 0 -340 0 0 {name=p4 lab=GND}
C {opin.sym} 0 -320 0 0 {name=p5 lab=OUT}
C {opin.sym} 0 -300 0 0 {name=p6 lab=OUT_B}
C {ipin.sym} 0 -280 0 0 {name=p7 lab=HOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MIIP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 420 -370 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 420 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -400 0 0 {name=MIIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -430 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 640 -400 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 680 -370 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 680 -400 0 1 {name=l8 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -400 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -430 0 1 {name=l9 lab=x}
C {lab_pin.sym} 900 -400 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 940 -370 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 940 -400 0 1 {name=l12 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -400 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l13 lab=y}
C {lab_pin.sym} 1160 -400 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 1200 -370 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 1200 -400 0 1 {name=l16 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -400 0 0 {name=MPX l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -430 0 1 {name=l17 lab=VS}
C {lab_pin.sym} 1420 -400 0 0 {name=l18 lab=y}
C {lab_pin.sym} 1460 -370 0 1 {name=l19 lab=x}
C {lab_pin.sym} 1460 -400 0 1 {name=l20 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MPY l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l21 lab=VS}
C {lab_pin.sym} 1680 -400 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1720 -370 0 1 {name=l23 lab=y}
C {lab_pin.sym} 1720 -400 0 1 {name=l24 lab=VS}
C {sg13g2_pr/cap_cmim.sym} 1960 -400 0 0 {name=CX model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -430 0 1 {name=l25 lab=VS}
C {lab_pin.sym} 1960 -370 0 1 {name=l26 lab=x}
C {sg13g2_pr/cap_cmim.sym} 2220 -400 0 0 {name=CY model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l27 lab=y}
C {lab_pin.sym} 2220 -370 0 1 {name=l28 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -400 0 0 {name=MIOP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -430 0 1 {name=l29 lab=VS}
C {lab_pin.sym} 2460 -400 0 0 {name=l30 lab=x}
C {lab_pin.sym} 2500 -370 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 2500 -400 0 1 {name=l32 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -400 0 0 {name=MION l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -430 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 2720 -400 0 0 {name=l34 lab=x}
C {lab_pin.sym} 2760 -370 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 2760 -400 0 1 {name=l36 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 0 {name=MIOBP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l37 lab=VS}
C {lab_pin.sym} 380 -180 0 0 {name=l38 lab=y}
C {lab_pin.sym} 420 -150 0 1 {name=l39 lab=OUT_B}
C {lab_pin.sym} 420 -180 0 1 {name=l40 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -180 0 0 {name=MIOBN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -210 0 1 {name=l41 lab=OUT_B}
C {lab_pin.sym} 640 -180 0 0 {name=l42 lab=y}
C {lab_pin.sym} 680 -150 0 1 {name=l43 lab=GND}
C {lab_pin.sym} 680 -180 0 1 {name=l44 lab=GND}
T {hv, input inverse} 440 -460 0 0 0.2 0.2 {}
T {pulls x down against the weak PMOS} 960 -460 0 0 0.2 0.2 {}
T {matched to M1} 1220 -460 0 0 0.2 0.2 {}
T {stronger than MPY so x wins at power-up} 1480 -460 0 0 0.2 0.2 {}
T {x follows VS up while VDD is absent} 2000 -460 0 0 0.2 0.2 {}
T {y stays at ground while VDD is absent} 2260 -460 0 0 0.2 0.2 {}
T {drives the bridge switch gates} 2520 -460 0 0 0.2 0.2 {}
T {drives the bridge switch gates} 440 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MHY l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9001 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l9002 lab=HOLD}
C {lab_pin.sym} 20 -70 0 1 {name=l9003 lab=GND}
C {lab_pin.sym} 20 -100 0 1 {name=l9004 lab=GND}
T {holds OUT low while VDD is not good, stronger than MPY} 60 -170 0 0 0.2 0.2 {}
