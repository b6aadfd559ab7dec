v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VS}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=GND}
C {opin.sym} -600 -540 0 0 {name=p3 lab=VREF}
C {opin.sym} -600 -510 0 0 {name=p4 lab=IBL}
C {opin.sym} -600 -480 0 0 {name=p5 lab=IBZ}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=16u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VS}
T {core mirror, W/L 5 keeps VSG near 0.6 V for headroom at VS 1.3 V} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2 l=16u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VS}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=PG}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VS}
T {same as MP1} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP3 l=16u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VS}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VREF}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VS}
T {copy into R3} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP4 l=16u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VS}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=NB}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VS}
T {copy into the bias mirror} 960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN1 l=12u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=A}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=GND}
T {pair forces V(A) = V(B), wide for low offset} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN2 l=12u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=PG}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=B}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=GND}
T {same as MN1} 1560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 0 260 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=A}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=GND}
C {lab_pin.sym} 20 290 0 1 {name=l25c lab=GND}
T {unit emitter, 100 um2} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 300 260 0 0 {name=Q2a model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 320 230 0 1 {name=l28 lab=C}
C {lab_pin.sym} 280 260 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 320 290 0 1 {name=l27c lab=GND}
T {one of eight units, ratio 8} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 600 260 0 0 {name=Q2b model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=C}
C {lab_pin.sym} 580 260 0 0 {name=l29 lab=GND}
C {lab_pin.sym} 620 290 0 1 {name=l29c lab=GND}
C {sg13g2_pr/pnpMPA.sym} 900 260 0 0 {name=Q2c model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 920 230 0 1 {name=l32 lab=C}
C {lab_pin.sym} 880 260 0 0 {name=l31 lab=GND}
C {lab_pin.sym} 920 290 0 1 {name=l31c lab=GND}
C {sg13g2_pr/pnpMPA.sym} 1200 260 0 0 {name=Q2d model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 1220 230 0 1 {name=l34 lab=C}
C {lab_pin.sym} 1180 260 0 0 {name=l33 lab=GND}
C {lab_pin.sym} 1220 290 0 1 {name=l33c lab=GND}
C {sg13g2_pr/pnpMPA.sym} 1500 260 0 0 {name=Q2e model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 1520 230 0 1 {name=l36 lab=C}
C {lab_pin.sym} 1480 260 0 0 {name=l35 lab=GND}
C {lab_pin.sym} 1520 290 0 1 {name=l35c lab=GND}
C {sg13g2_pr/pnpMPA.sym} 0 520 0 0 {name=Q2f model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 20 490 0 1 {name=l38 lab=C}
C {lab_pin.sym} -20 520 0 0 {name=l37 lab=GND}
C {lab_pin.sym} 20 550 0 1 {name=l37c lab=GND}
C {sg13g2_pr/pnpMPA.sym} 300 520 0 0 {name=Q2g model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 320 490 0 1 {name=l40 lab=C}
C {lab_pin.sym} 280 520 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 320 550 0 1 {name=l39c lab=GND}
C {sg13g2_pr/pnpMPA.sym} 600 520 0 0 {name=Q2h model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 620 490 0 1 {name=l42 lab=C}
C {lab_pin.sym} 580 520 0 0 {name=l41 lab=GND}
C {lab_pin.sym} 620 550 0 1 {name=l41c lab=GND}
C {sg13g2_pr/rhigh.sym} 900 520 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=23 m=1}
C {lab_pin.sym} 900 490 0 1 {name=l43 lab=B}
C {lab_pin.sym} 900 550 0 1 {name=l44 lab=C}
T {PTAT term, kT/q ln8 across it} 960 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 520 0 0 {name=R4A w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=286 m=1}
C {lab_pin.sym} 1200 490 0 1 {name=l45 lab=A}
C {lab_pin.sym} 1200 550 0 1 {name=l46 lab=GND}
T {CTAT term, VBE across it, ratio to R1 sets the slope} 1260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 520 0 0 {name=R4B w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=286 m=1}
C {lab_pin.sym} 1500 490 0 1 {name=l47 lab=B}
C {lab_pin.sym} 1500 550 0 1 {name=l48 lab=GND}
T {same as R4A} 1560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=R3 w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=146 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l49 lab=VREF}
C {lab_pin.sym} 0 810 0 1 {name=l50 lab=GND}
T {sets VREF = 0.6 V} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=MN0 l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l51 lab=NB}
C {lab_pin.sym} 280 780 0 0 {name=l52 lab=NB}
C {lab_pin.sym} 320 810 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 320 780 0 1 {name=l54 lab=GND}
T {bias mirror input} 360 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=MN3 l=16u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l55 lab=IBL}
C {lab_pin.sym} 580 780 0 0 {name=l56 lab=NB}
C {lab_pin.sym} 620 810 0 1 {name=l57 lab=GND}
C {lab_pin.sym} 620 780 0 1 {name=l58 lab=GND}
T {20 nA sink, long L for line regulation} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=MN4 l=16u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l59 lab=IBZ}
C {lab_pin.sym} 880 780 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 920 810 0 1 {name=l61 lab=GND}
C {lab_pin.sym} 920 780 0 1 {name=l62 lab=GND}
T {20 nA sink} 960 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MSU l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l63 lab=VS}
C {lab_pin.sym} 1180 780 0 0 {name=l64 lab=VS}
C {lab_pin.sym} 1220 810 0 1 {name=l65 lab=SU}
C {lab_pin.sym} 1220 780 0 1 {name=l66 lab=VS}
T {off, its leakage holds SU up while the core is dead} 1260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 780 0 0 {name=CSU model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 750 0 1 {name=l67 lab=VS}
C {lab_pin.sym} 1500 810 0 1 {name=l68 lab=SU}
T {SU follows VS on a ramp} 1560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MSA l=16u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l69 lab=VS}
C {lab_pin.sym} -20 1040 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 20 1070 0 1 {name=l71 lab=SU}
C {lab_pin.sym} 20 1040 0 1 {name=l72 lab=VS}
T {1/20 copy, holds SU up while the core sits in its low state} 60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1040 0 0 {name=MSB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l73 lab=SU}
C {lab_pin.sym} 280 1040 0 0 {name=l74 lab=A}
C {lab_pin.sym} 320 1070 0 1 {name=l75 lab=GND}
C {lab_pin.sym} 320 1040 0 1 {name=l76 lab=GND}
T {clears SU only once the junction node A is near VBE} 360 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MSI l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l77 lab=PG}
C {lab_pin.sym} 580 1040 0 0 {name=l78 lab=SU}
C {lab_pin.sym} 620 1070 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 620 1040 0 1 {name=l80 lab=GND}
T {kick, long L limits the current drawn below 1.2 V} 660 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1040 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1010 0 1 {name=l81 lab=VREF}
C {lab_pin.sym} 900 1070 0 1 {name=l82 lab=GND}
T {VREF route to LDO and pulse generator} 960 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1040 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1010 0 1 {name=l83 lab=IBL}
C {lab_pin.sym} 1200 1070 0 1 {name=l84 lab=GND}
T {IBL route} 1260 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1040 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 1010 0 1 {name=l85 lab=IBZ}
C {lab_pin.sym} 1500 1070 0 1 {name=l86 lab=GND}
T {IBZ route} 1560 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l87 lab=PG}
C {lab_pin.sym} 0 1330 0 1 {name=l88 lab=GND}
T {mirror gate line} 60 1230 0 0 0.2 0.2 {}
