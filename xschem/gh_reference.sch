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
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP3 l=16u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VS}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VREF}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VS}
T {half copy into R3, 10 nA at tt} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP4 l=16u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VS}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=NB}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VS}
T {quarter copy into the bias mirror} 960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN1 l=12u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=A}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=GND}
T {pair forces V(A) = V(B), long L against DIBL in MN2} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN2 l=12u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=PG}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=B}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=GND}
T {same as MN1} 1560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 0 260 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=A}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=GND}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=GND}
T {unit emitter, 100 um2} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 300 260 0 0 {name=Q2a model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 320 230 0 1 {name=l28 lab=C}
C {lab_pin.sym} 280 260 0 0 {name=l29 lab=GND}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=GND}
T {one of eight units, ratio 8} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 600 260 0 0 {name=Q2b model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=C}
C {lab_pin.sym} 580 260 0 0 {name=l32 lab=GND}
C {lab_pin.sym} 620 290 0 1 {name=l33 lab=GND}
C {sg13g2_pr/pnpMPA.sym} 900 260 0 0 {name=Q2c model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 920 230 0 1 {name=l34 lab=C}
C {lab_pin.sym} 880 260 0 0 {name=l35 lab=GND}
C {lab_pin.sym} 920 290 0 1 {name=l36 lab=GND}
C {sg13g2_pr/pnpMPA.sym} 1200 260 0 0 {name=Q2d model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=C}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=GND}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=GND}
C {sg13g2_pr/pnpMPA.sym} 1500 260 0 0 {name=Q2e model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 1520 230 0 1 {name=l40 lab=C}
C {lab_pin.sym} 1480 260 0 0 {name=l41 lab=GND}
C {lab_pin.sym} 1520 290 0 1 {name=l42 lab=GND}
C {sg13g2_pr/pnpMPA.sym} 0 520 0 0 {name=Q2f model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 20 490 0 1 {name=l43 lab=C}
C {lab_pin.sym} -20 520 0 0 {name=l44 lab=GND}
C {lab_pin.sym} 20 550 0 1 {name=l45 lab=GND}
C {sg13g2_pr/pnpMPA.sym} 300 520 0 0 {name=Q2g model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 320 490 0 1 {name=l46 lab=C}
C {lab_pin.sym} 280 520 0 0 {name=l47 lab=GND}
C {lab_pin.sym} 320 550 0 1 {name=l48 lab=GND}
C {sg13g2_pr/pnpMPA.sym} 600 520 0 0 {name=Q2h model=pnpMPA spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 620 490 0 1 {name=l49 lab=C}
C {lab_pin.sym} 580 520 0 0 {name=l50 lab=GND}
C {lab_pin.sym} 620 550 0 1 {name=l51 lab=GND}
C {sg13g2_pr/rhigh.sym} 900 520 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=31 m=1}
C {lab_pin.sym} 900 490 0 1 {name=l52 lab=B}
C {lab_pin.sym} 900 550 0 1 {name=l53 lab=C}
T {PTAT term, kT/q ln8 across 4.8 MOhm} 960 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 520 0 0 {name=R4A w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=350 m=1}
C {lab_pin.sym} 1200 490 0 1 {name=l54 lab=A}
C {lab_pin.sym} 1200 550 0 1 {name=l55 lab=GND}
T {CTAT term, VBE across 53 MOhm, ratio to R1 set so the slow and fast corners meet} 1260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 520 0 0 {name=R4B w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=350 m=1}
C {lab_pin.sym} 1500 490 0 1 {name=l56 lab=B}
C {lab_pin.sym} 1500 550 0 1 {name=l57 lab=GND}
T {same as R4A} 1560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=R3 w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=376 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l58 lab=VREF}
C {lab_pin.sym} 0 810 0 1 {name=l59 lab=GND}
T {sets VREF = 0.6 V, 57 MOhm} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=MN0 l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l60 lab=NB}
C {lab_pin.sym} 280 780 0 0 {name=l61 lab=NB}
C {lab_pin.sym} 320 810 0 1 {name=l62 lab=GND}
C {lab_pin.sym} 320 780 0 1 {name=l63 lab=GND}
T {bias mirror input} 360 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=MN3 l=16u w=2.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l64 lab=IBL}
C {lab_pin.sym} 580 780 0 0 {name=l65 lab=NB}
C {lab_pin.sym} 620 810 0 1 {name=l66 lab=GND}
C {lab_pin.sym} 620 780 0 1 {name=l67 lab=GND}
T {7.5 nA sink at tt for the LDO, held to the draw below Rdy; long L for line regulation} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=MN4 l=16u w=5.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l68 lab=IBZ}
C {lab_pin.sym} 880 780 0 0 {name=l69 lab=NB}
C {lab_pin.sym} 920 810 0 1 {name=l70 lab=GND}
C {lab_pin.sym} 920 780 0 1 {name=l71 lab=GND}
T {same as MN3} 960 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=CVR model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=l72 lab=VREF}
C {lab_pin.sym} 1200 810 0 1 {name=l73 lab=GND}
T {2 pF, keeps the LDO input from kicking the 57 MOhm node} 1260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1040 0 0 {name=RD w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=79 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l74 lab=VS}
C {lab_pin.sym} 0 1070 0 1 {name=l75 lab=SENSE_SRC}
T {12 MOhm, sets the hold level near half the core current} 60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1040 0 0 {name=MSA l=16u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l76 lab=SENSE_SRC}
C {lab_pin.sym} 280 1040 0 0 {name=l77 lab=PG}
C {lab_pin.sym} 320 1070 0 1 {name=l78 lab=SENSE}
C {lab_pin.sym} 320 1040 0 1 {name=l79 lab=VS}
T {quarter copy, degenerated by RD so its current levels off} 360 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MSM l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l80 lab=SENSE}
C {lab_pin.sym} 580 1040 0 0 {name=l81 lab=SENSE}
C {lab_pin.sym} 620 1070 0 1 {name=l82 lab=GND}
C {lab_pin.sym} 620 1040 0 1 {name=l83 lab=GND}
T {mirrors MSA onto HOLD} 660 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=MSN l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l84 lab=HOLD}
C {lab_pin.sym} 880 1040 0 0 {name=l85 lab=SENSE}
C {lab_pin.sym} 920 1070 0 1 {name=l86 lab=GND}
C {lab_pin.sym} 920 1040 0 1 {name=l87 lab=GND}
T {same as MSM} 960 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MSB l=16u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l88 lab=VS}
C {lab_pin.sym} 1180 1040 0 0 {name=l89 lab=PG}
C {lab_pin.sym} 1220 1070 0 1 {name=l90 lab=HOLD}
C {lab_pin.sym} 1220 1040 0 1 {name=l91 lab=VS}
T {eighth copy, outgrows MSN once the loop holds} 1260 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1040 0 0 {name=CSH model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1010 0 1 {name=l92 lab=HOLD}
C {lab_pin.sym} 1500 1070 0 1 {name=l93 lab=GND}
T {keeps HOLD low while VS rises on a dead core} 1560 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MSE l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l94 lab=VS}
C {lab_pin.sym} -20 1300 0 0 {name=l95 lab=HOLD}
C {lab_pin.sym} 20 1330 0 1 {name=l96 lab=KICK}
C {lab_pin.sym} 20 1300 0 1 {name=l97 lab=VS}
T {feeds the kick while HOLD is low, short enough to do so at VS 1 V at slow} 60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l98 lab=KICK}
C {lab_pin.sym} 280 1300 0 0 {name=l99 lab=HOLD}
C {lab_pin.sym} 320 1330 0 1 {name=l100 lab=GND}
C {lab_pin.sym} 320 1300 0 1 {name=l101 lab=GND}
T {clears KICK as soon as HOLD rises} 360 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=MSC l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l102 lab=KICK}
C {lab_pin.sym} 580 1300 0 0 {name=l103 lab=KICK}
C {lab_pin.sym} 620 1330 0 1 {name=l104 lab=GND}
C {lab_pin.sym} 620 1300 0 1 {name=l105 lab=GND}
T {kick mirror input} 660 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=MSI l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l106 lab=PG}
C {lab_pin.sym} 880 1300 0 0 {name=l107 lab=KICK}
C {lab_pin.sym} 920 1330 0 1 {name=l108 lab=KICK_SRC}
C {lab_pin.sym} 920 1300 0 1 {name=l109 lab=GND}
T {kick, eight times MSC} 960 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1300 0 0 {name=RK w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=32 m=1}
C {lab_pin.sym} 1200 1270 0 1 {name=l110 lab=KICK_SRC}
C {lab_pin.sym} 1200 1330 0 1 {name=l111 lab=GND}
T {4.9 MOhm, holds the kick near 0.1 uA even on a dead core at VS 3 V} 1260 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l112 lab=VREF}
C {lab_pin.sym} 0 1590 0 1 {name=l113 lab=GND}
T {VREF route to LDO and pulse generator} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1560 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1530 0 1 {name=l114 lab=IBL}
C {lab_pin.sym} 300 1590 0 1 {name=l115 lab=GND}
T {IBL route} 360 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1560 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1530 0 1 {name=l116 lab=IBZ}
C {lab_pin.sym} 600 1590 0 1 {name=l117 lab=GND}
T {IBZ route} 660 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1560 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1530 0 1 {name=l118 lab=PG}
C {lab_pin.sym} 900 1590 0 1 {name=l119 lab=GND}
T {mirror gate line} 960 1490 0 0 0.2 0.2 {}
