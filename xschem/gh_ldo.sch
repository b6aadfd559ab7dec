v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VS}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=GND}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=VREF}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=IBIAS}
C {opin.sym} -600 -450 0 0 {name=p6 lab=RDY}
C {opin.sym} -600 -420 0 0 {name=p7 lab=RDYVS}
C {opin.sym} -600 -390 0 0 {name=p8 lab=HOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VS}
T {takes the 10 nA from the reference} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPC l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VS}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=NBL}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VS}
T {10 nA into the NMOS bias line} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=NBL}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=NBL}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=GND}
T {NMOS bias line} 660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNT l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=NBL}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=GND}
T {OTA tail, 20 nA} 960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNF l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=DG}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=GND}
T {input pair, 40 um2 each for offset, short L keeps the gate node pole above the crossover} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MNR l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=PGATE}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=VREF}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=GND}
T {same as MNF} 1560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPF l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VS}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=DG}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=DG}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VS}
T {mirror load on the FB side, so FB up pulls PGATE up, L 0.5 um sets the OTA output resistance} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MPR l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=VS}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=DG}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=PGATE}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=VS}
T {same as MPF} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=MPASS l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=VS}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=PGATE}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=VS}
T {pass device, W/L 6 keeps gm and gate C small for the loop, dropout about 0.2 V at 10 uA, slow} 660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 260 0 0 {name=RF1A w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=189 m=1}
C {lab_pin.sym} 900 230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 900 290 0 1 {name=l38 lab=FBH}
T {feedback divider, 190 of the 200 units above FB, 22 nA at 1.2 V, the least load that the OTA holds at 3.0 V} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 260 0 0 {name=RF2 w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=199 m=1}
C {lab_pin.sym} 1200 230 0 1 {name=l39 lab=FB}
C {lab_pin.sym} 1200 290 0 1 {name=l40 lab=GND}
T {same as RF1} 1260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 260 0 0 {name=MKU l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l41 lab=VS}
C {lab_pin.sym} 1480 260 0 0 {name=l42 lab=VS}
C {lab_pin.sym} 1520 290 0 1 {name=l43 lab=KICK}
C {lab_pin.sym} 1520 260 0 1 {name=l44 lab=VS}
T {off, its leakage holds KICK up while unbiased} 1560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CK model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l45 lab=VS}
C {lab_pin.sym} 0 550 0 1 {name=l46 lab=KICK}
T {KICK follows VS on a ramp} 60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=MKD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l47 lab=KICK}
C {lab_pin.sym} 280 520 0 0 {name=l48 lab=NBL}
C {lab_pin.sym} 320 550 0 1 {name=l49 lab=GND}
C {lab_pin.sym} 320 520 0 1 {name=l50 lab=GND}
T {clears KICK once the bias is up} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MPD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l51 lab=PGATE}
C {lab_pin.sym} 580 520 0 0 {name=l52 lab=KICK}
C {lab_pin.sym} 620 550 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 620 520 0 1 {name=l54 lab=GND}
T {pass device on while the OTA has no bias, so VDD tracks VS} 660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 520 0 0 {name=RT1 w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=133 m=1}
C {lab_pin.sym} 900 490 0 1 {name=l55 lab=VS}
C {lab_pin.sym} 900 550 0 1 {name=l56 lab=TOPX}
T {one unit, shorted while ready} 960 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 520 0 0 {name=RT2 w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=535 m=1}
C {lab_pin.sym} 1200 490 0 1 {name=l57 lab=TOPX}
C {lab_pin.sym} 1200 550 0 1 {name=l58 lab=TAP}
T {four units} 1260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 520 0 0 {name=RB w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=401 m=1}
C {lab_pin.sym} 1500 490 0 1 {name=l59 lab=TAP}
C {lab_pin.sym} 1500 550 0 1 {name=l60 lab=GND}
T {three units: 8/3 VREF rising, 7/3 VREF falling} 1560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l61 lab=VS}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=YB}
C {lab_pin.sym} 20 810 0 1 {name=l63 lab=TOPX}
C {lab_pin.sym} 20 780 0 1 {name=l64 lab=VS}
T {hysteresis switch} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=MCR l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l65 lab=CDG}
C {lab_pin.sym} 280 780 0 0 {name=l66 lab=VREF}
C {lab_pin.sym} 320 810 0 1 {name=l67 lab=CTAIL}
C {lab_pin.sym} 320 780 0 1 {name=l68 lab=GND}
T {comparator pair} 360 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=MCT l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l69 lab=CX}
C {lab_pin.sym} 580 780 0 0 {name=l70 lab=TAP}
C {lab_pin.sym} 620 810 0 1 {name=l71 lab=CTAIL}
C {lab_pin.sym} 620 780 0 1 {name=l72 lab=GND}
T {same as MCR} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=MCPR l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l73 lab=VS}
C {lab_pin.sym} 880 780 0 0 {name=l74 lab=CDG}
C {lab_pin.sym} 920 810 0 1 {name=l75 lab=CDG}
C {lab_pin.sym} 920 780 0 1 {name=l76 lab=VS}
T {comparator load} 960 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MCPT l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l77 lab=VS}
C {lab_pin.sym} 1180 780 0 0 {name=l78 lab=CDG}
C {lab_pin.sym} 1220 810 0 1 {name=l79 lab=CX}
C {lab_pin.sym} 1220 780 0 1 {name=l80 lab=VS}
T {same as MCPR} 1260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=MCTL l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l81 lab=CTAIL}
C {lab_pin.sym} 1480 780 0 0 {name=l82 lab=NBL}
C {lab_pin.sym} 1520 810 0 1 {name=l83 lab=GND}
C {lab_pin.sym} 1520 780 0 1 {name=l84 lab=GND}
T {comparator tail, 5 nA} 1560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MYN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l85 lab=Y}
C {lab_pin.sym} -20 1040 0 0 {name=l86 lab=CX}
C {lab_pin.sym} 20 1070 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 20 1040 0 1 {name=l88 lab=GND}
T {second stage} 60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1040 0 0 {name=MYP l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l89 lab=VS}
C {lab_pin.sym} 280 1040 0 0 {name=l90 lab=IBIAS}
C {lab_pin.sym} 320 1070 0 1 {name=l91 lab=Y}
C {lab_pin.sym} 320 1040 0 1 {name=l92 lab=VS}
T {5 nA pull-up} 360 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MYD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l93 lab=Y}
C {lab_pin.sym} 580 1040 0 0 {name=l94 lab=KICK}
C {lab_pin.sym} 620 1070 0 1 {name=l95 lab=GND}
C {lab_pin.sym} 620 1040 0 1 {name=l96 lab=GND}
T {holds Y low while unbiased} 660 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1040 0 0 {name=MYBP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l97 lab=VS}
C {lab_pin.sym} 880 1040 0 0 {name=l98 lab=Y}
C {lab_pin.sym} 920 1070 0 1 {name=l99 lab=YB}
C {lab_pin.sym} 920 1040 0 1 {name=l100 lab=VS}
T {YB at VS level for the switch} 960 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MYBN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l101 lab=YB}
C {lab_pin.sym} 1180 1040 0 0 {name=l102 lab=Y}
C {lab_pin.sym} 1220 1070 0 1 {name=l103 lab=GND}
C {lab_pin.sym} 1220 1040 0 1 {name=l104 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1040 0 0 {name=MR1P l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1480 1040 0 0 {name=l106 lab=TIMER}
C {lab_pin.sym} 1520 1070 0 1 {name=l107 lab=RDYB}
C {lab_pin.sym} 1520 1040 0 1 {name=l108 lab=VDD}
T {Schmitt trigger on the settling timer, pull-up, as MZBP. In the VDD domain, so TIMER trips it at 0.66 to 0.72 V whatever VS is (simulated)} 1560 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MR1N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l109 lab=RDYB}
C {lab_pin.sym} -20 1300 0 0 {name=l110 lab=TIMER}
C {lab_pin.sym} 20 1330 0 1 {name=l111 lab=TRIP}
C {lab_pin.sym} 20 1300 0 1 {name=l112 lab=GND}
T {Schmitt output, pull-down, 1/1 um as MZBN2} 60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1300 0 0 {name=MR2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 280 1300 0 0 {name=l114 lab=RDYB}
C {lab_pin.sym} 320 1330 0 1 {name=l115 lab=RDY}
C {lab_pin.sym} 320 1300 0 1 {name=l116 lab=VDD}
T {output buffer} 360 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=MR2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l117 lab=RDY}
C {lab_pin.sym} 580 1300 0 0 {name=l118 lab=RDYB}
C {lab_pin.sym} 620 1330 0 1 {name=l119 lab=GND}
C {lab_pin.sym} 620 1300 0 1 {name=l120 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=MPJ l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l121 lab=VS}
C {lab_pin.sym} 880 1300 0 0 {name=l122 lab=IBIAS}
C {lab_pin.sym} 920 1330 0 1 {name=l123 lab=JN}
C {lab_pin.sym} 920 1300 0 1 {name=l124 lab=VS}
T {5 nA into DJ} 960 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1200 1300 0 0 {name=QJ model=pnpMPA spiceprefix=X w=5u l=5u m=1}
C {lab_pin.sym} 1220 1270 0 1 {name=l126 lab=JN}
C {lab_pin.sym} 1180 1300 0 0 {name=l125 lab=GND}
C {lab_pin.sym} 1220 1330 0 1 {name=l125c lab=GND}
T {emitter junction for the supply check} 1260 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1300 0 0 {name=MV l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l127 lab=VS}
C {lab_pin.sym} 1480 1300 0 0 {name=l128 lab=JN}
C {lab_pin.sym} 1520 1330 0 1 {name=l129 lab=OK}
C {lab_pin.sym} 1520 1300 0 1 {name=l130 lab=VS}
T {OK rises once VS clears VBE plus a PMOS VSG, where the reference core has headroom} 1560 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MVD l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l131 lab=OK}
C {lab_pin.sym} -20 1560 0 0 {name=l132 lab=NBL}
C {lab_pin.sym} 20 1590 0 1 {name=l133 lab=GND}
C {lab_pin.sym} 20 1560 0 1 {name=l134 lab=GND}
T {2.5 nA against MV} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1560 0 0 {name=MOKN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l135 lab=NOK}
C {lab_pin.sym} 280 1560 0 0 {name=l136 lab=OK}
C {lab_pin.sym} 320 1590 0 1 {name=l137 lab=GND}
C {lab_pin.sym} 320 1560 0 1 {name=l138 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1560 0 0 {name=MOKP l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l139 lab=VS}
C {lab_pin.sym} 580 1560 0 0 {name=l140 lab=IBIAS}
C {lab_pin.sym} 620 1590 0 1 {name=l141 lab=NOK}
C {lab_pin.sym} 620 1560 0 1 {name=l142 lab=VS}
T {2.5 nA pull-up} 660 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1560 0 0 {name=MYV l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l143 lab=Y}
C {lab_pin.sym} 880 1560 0 0 {name=l144 lab=NOK}
C {lab_pin.sym} 920 1590 0 1 {name=l145 lab=GND}
C {lab_pin.sym} 920 1560 0 1 {name=l146 lab=GND}
T {holds Y low until the supply check passes} 960 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1560 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1530 0 1 {name=l147 lab=VREF}
C {lab_pin.sym} 1200 1590 0 1 {name=l148 lab=GND}
T {VREF route inside the block} 1260 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1560 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1530 0 1 {name=l149 lab=PGATE}
C {lab_pin.sym} 1500 1590 0 1 {name=l150 lab=GND}
T {gate line to the pass device} 1560 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l151 lab=FB}
C {lab_pin.sym} 0 1850 0 1 {name=l152 lab=GND}
T {divider tap} 60 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1820 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1790 0 1 {name=l153 lab=TAP}
C {lab_pin.sym} 300 1850 0 1 {name=l154 lab=GND}
T {comparator tap} 360 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1820 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1790 0 1 {name=l155 lab=RDY}
C {lab_pin.sym} 600 1850 0 1 {name=l156 lab=GND}
T {RDY route} 660 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2100 0 0 {name=RF1B w=0.5e-6 l=50e-6 model=rhigh body=GND spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l9001 lab=FBH}
C {lab_pin.sym} 0 2130 0 1 {name=l9002 lab=FB}
T {10 units, FBH = 0.525 VDD, window at 1.143 V} 60 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2100 0 0 {name=MVR l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l9003 lab=VDG}
C {lab_pin.sym} 280 2100 0 0 {name=l9004 lab=VREF}
C {lab_pin.sym} 320 2130 0 1 {name=l9005 lab=VTAIL}
C {lab_pin.sym} 320 2100 0 1 {name=l9006 lab=GND}
T {VDD window pair, as MCR} 360 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2100 0 0 {name=MVT l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l9007 lab=VX}
C {lab_pin.sym} 580 2100 0 0 {name=l9008 lab=FBH}
C {lab_pin.sym} 620 2130 0 1 {name=l9009 lab=VTAIL}
C {lab_pin.sym} 620 2100 0 1 {name=l9010 lab=GND}
T {as MCT} 660 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2100 0 0 {name=MVPR l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 1 {name=l9011 lab=VDG}
C {lab_pin.sym} 880 2100 0 0 {name=l9012 lab=VDG}
C {lab_pin.sym} 920 2130 0 1 {name=l9013 lab=VS}
C {lab_pin.sym} 920 2100 0 1 {name=l9014 lab=VS}
T {mirror load, as MCPR} 960 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2100 0 0 {name=MVPT l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l9015 lab=VX}
C {lab_pin.sym} 1180 2100 0 0 {name=l9016 lab=VDG}
C {lab_pin.sym} 1220 2130 0 1 {name=l9017 lab=VS}
C {lab_pin.sym} 1220 2100 0 1 {name=l9018 lab=VS}
T {VX low once VDD is in its window} 1260 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2100 0 0 {name=MVTL l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l9019 lab=VTAIL}
C {lab_pin.sym} 1480 2100 0 0 {name=l9020 lab=NBL}
C {lab_pin.sym} 1520 2130 0 1 {name=l9021 lab=GND}
C {lab_pin.sym} 1520 2100 0 1 {name=l9022 lab=GND}
T {tail, as MCTL} 1560 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2360 0 0 {name=MZP l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l9023 lab=Z}
C {lab_pin.sym} -20 2360 0 0 {name=l9024 lab=IBIAS}
C {lab_pin.sym} 20 2390 0 1 {name=l9025 lab=VS}
C {lab_pin.sym} 20 2360 0 1 {name=l9026 lab=VS}
T {0.6 nA pull-up, so Z needs about 2 ms of good VDD while VREF settles} 60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2360 0 0 {name=MZN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2330 0 1 {name=l9027 lab=Z}
C {lab_pin.sym} 280 2360 0 0 {name=l9028 lab=VX}
C {lab_pin.sym} 320 2390 0 1 {name=l9029 lab=GND}
C {lab_pin.sym} 320 2360 0 1 {name=l9030 lab=GND}
T {VDD below its window} 360 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2360 0 0 {name=MZD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2330 0 1 {name=l9031 lab=Z}
C {lab_pin.sym} 580 2360 0 0 {name=l9032 lab=KICK}
C {lab_pin.sym} 620 2390 0 1 {name=l9033 lab=GND}
C {lab_pin.sym} 620 2360 0 1 {name=l9034 lab=GND}
T {low during the start-up kick} 660 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2360 0 0 {name=MZV l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2330 0 1 {name=l9035 lab=Z}
C {lab_pin.sym} 880 2360 0 0 {name=l9036 lab=NOK}
C {lab_pin.sym} 920 2390 0 1 {name=l9037 lab=GND}
C {lab_pin.sym} 920 2360 0 1 {name=l9038 lab=GND}
T {low until the supply check passes} 960 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2360 0 0 {name=CZ model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2330 0 1 {name=l9039 lab=Z}
C {lab_pin.sym} 1200 2390 0 1 {name=l9040 lab=GND}
T {1 pF, Z slews at 0.6 mV/us} 1260 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2360 0 0 {name=MZBP l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2330 0 1 {name=l9041 lab=VS}
C {lab_pin.sym} 1480 2360 0 0 {name=l9042 lab=Z}
C {lab_pin.sym} 1520 2390 0 1 {name=l9043 lab=HP}
C {lab_pin.sym} 1520 2360 0 1 {name=l9044 lab=VS}
T {Schmitt trigger on the timer, HOLD high while VDD is not good. Long input devices hold the current to about 1 uA at 1.4 V while Z crosses (simulated alone)} 1560 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2620 0 0 {name=MZBN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l9045 lab=HN}
C {lab_pin.sym} -20 2620 0 0 {name=l9046 lab=Z}
C {lab_pin.sym} 20 2650 0 1 {name=l9047 lab=GND}
C {lab_pin.sym} 20 2620 0 1 {name=l9048 lab=GND}
T {twice MZBP's W/L, so Z trips it at 0.79 V with VS at 1.4 V, near the 0.64 V of the inverter it replaced (simulated alone, tt)} 60 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2620 0 0 {name=MYZ l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2590 0 1 {name=l9049 lab=Y}
C {lab_pin.sym} 280 2620 0 0 {name=l9050 lab=HOLD}
C {lab_pin.sym} 320 2650 0 1 {name=l9051 lab=GND}
C {lab_pin.sym} 320 2620 0 1 {name=l9052 lab=GND}
T {Y also waits for VDD} 360 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2620 0 0 {name=MQP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2590 0 1 {name=l9057 lab=RDYVS}
C {lab_pin.sym} 1180 2620 0 0 {name=l9058 lab=YB}
C {lab_pin.sym} 1220 2650 0 1 {name=l9059 lab=VS}
C {lab_pin.sym} 1220 2620 0 1 {name=l9060 lab=VS}
T {Rdy in the VS domain} 1260 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2620 0 0 {name=MQN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2590 0 1 {name=l9061 lab=RDYVS}
C {lab_pin.sym} 1480 2620 0 0 {name=l9062 lab=YB}
C {lab_pin.sym} 1520 2650 0 1 {name=l9063 lab=GND}
C {lab_pin.sym} 1520 2620 0 1 {name=l9064 lab=GND}
T {same as the level shifter inverters} 1560 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2880 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2850 0 1 {name=l9065 lab=RDYVS}
C {lab_pin.sym} 0 2910 0 1 {name=l9066 lab=GND}
T {RDYVS route} 60 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2880 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2850 0 1 {name=l9067 lab=HOLD}
C {lab_pin.sym} 300 2910 0 1 {name=l9068 lab=GND}
T {HOLD route to the shifters} 360 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2880 0 0 {name=MRH l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2850 0 1 {name=l9069 lab=RDY}
C {lab_pin.sym} 580 2880 0 0 {name=l9070 lab=HOLD}
C {lab_pin.sym} 620 2910 0 1 {name=l9071 lab=GND}
C {lab_pin.sym} 620 2880 0 1 {name=l9072 lab=GND}
T {RDY held low from the VS domain, because MR1P cannot lift RDYB at low VDD} 660 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2880 0 0 {name=CVX model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2850 0 1 {name=l9073 lab=VX}
C {lab_pin.sym} 900 2910 0 1 {name=l9074 lab=GND}
T {1 pF, kept. VX only starts or clears the timer on Z, and the whole-IP run below Rdy stopped at its decision without it} 960 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2880 0 0 {name=MYS l=8u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 1 {name=l9075 lab=VS}
C {lab_pin.sym} 1180 2880 0 0 {name=l9076 lab=IBIAS}
C {lab_pin.sym} 1220 2910 0 1 {name=l9077 lab=YS}
C {lab_pin.sym} 1220 2880 0 1 {name=l9078 lab=VS}
T {40 nA boost into Y, so Y crosses its swing in 1.6 to 2.5 us. 20 nA gave 3.9 us at slow (simulated)} 1260 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2880 0 0 {name=MYE l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2850 0 1 {name=l9079 lab=YS}
C {lab_pin.sym} 1480 2880 0 0 {name=l9080 lab=CX}
C {lab_pin.sym} 1520 2910 0 1 {name=l9081 lab=YH}
C {lab_pin.sym} 1520 2880 0 1 {name=l9082 lab=VS}
T {boost on once the comparator reads ready, before Y moves} 1560 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3140 0 0 {name=MYH l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3110 0 1 {name=l9083 lab=YH}
C {lab_pin.sym} -20 3140 0 0 {name=l9084 lab=HOLD}
C {lab_pin.sym} 20 3170 0 1 {name=l9085 lab=Y}
C {lab_pin.sym} 20 3140 0 1 {name=l9086 lab=VS}
T {no boost while HOLD holds Y low, so none flows before VDD is good} 60 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3140 0 0 {name=CYF model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3110 0 1 {name=l9087 lab=Y}
C {lab_pin.sym} 300 3170 0 1 {name=l9088 lab=CDG}
T {20 fF from Y into the mirror gate. A move of Y pushes CX the same way, so the stage regenerates from its first millivolts. No DC path, so the thresholds stay (10 fF left a 4.3 us fall at fast, simulated)} 360 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3140 0 0 {name=MZBP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3110 0 1 {name=l9089 lab=HP}
C {lab_pin.sym} 580 3140 0 0 {name=l9090 lab=Z}
C {lab_pin.sym} 620 3170 0 1 {name=l9091 lab=HOLD}
C {lab_pin.sym} 620 3140 0 1 {name=l9092 lab=VS}
T {Schmitt output, pull-up, 1/1 um as in the inverter it replaced} 660 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3140 0 0 {name=MZBPF l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3110 0 1 {name=l9093 lab=HP}
C {lab_pin.sym} 880 3140 0 0 {name=l9094 lab=HOLD}
C {lab_pin.sym} 920 3170 0 1 {name=l9095 lab=GND}
C {lab_pin.sym} 920 3140 0 1 {name=l9096 lab=VS}
T {feedback, 0.5/5 um for about 0.27 V of hysteresis at 1.4 V (simulated alone). HOLD turns in 0.1 to 0.6 us in rdy_decide} 960 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3140 0 0 {name=MZBN2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3110 0 1 {name=l9097 lab=HOLD}
C {lab_pin.sym} 1180 3140 0 0 {name=l9098 lab=Z}
C {lab_pin.sym} 1220 3170 0 1 {name=l9099 lab=HN}
C {lab_pin.sym} 1220 3140 0 1 {name=l9100 lab=GND}
T {Schmitt output, pull-down, 1/1 um as in the inverter it replaced} 1260 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3140 0 0 {name=MZBNF l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3110 0 1 {name=l9101 lab=VS}
C {lab_pin.sym} 1480 3140 0 0 {name=l9102 lab=HOLD}
C {lab_pin.sym} 1520 3170 0 1 {name=l9103 lab=HN}
C {lab_pin.sym} 1520 3140 0 1 {name=l9104 lab=GND}
T {same as MZBPF} 1560 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3400 0 0 {name=MTP l=16u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l9105 lab=RDYVS}
C {lab_pin.sym} -20 3400 0 0 {name=l9106 lab=IBIAS}
C {lab_pin.sym} 20 3430 0 1 {name=l9107 lab=TIMER}
C {lab_pin.sym} 20 3400 0 1 {name=l9108 lab=VS}
T {settling timer, about 0.5 nA mirrored from IBIAS and fed from RDYVS, so it runs only once Rdy is decided and draws nothing below it} 60 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3400 0 0 {name=MTR l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3370 0 1 {name=l9109 lab=TIMER}
C {lab_pin.sym} 280 3400 0 0 {name=l9110 lab=YB}
C {lab_pin.sym} 320 3430 0 1 {name=l9111 lab=GND}
C {lab_pin.sym} 320 3400 0 1 {name=l9112 lab=GND}
T {clears TIMER while Y is low. 2/0.5 um empties CT from VS in tens of ns, so RDY falls with RDYVS} 360 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3400 0 0 {name=CT model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 3370 0 1 {name=l9113 lab=TIMER}
C {lab_pin.sym} 600 3430 0 1 {name=l9114 lab=GND}
T {0.53 pF, RDY rises 0.55 to 0.93 ms after RDYVS over the corners (rdy_decide), long after the detector's enable transient of a few tens of us} 660 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3400 0 0 {name=MTN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3370 0 1 {name=l9115 lab=TRIP}
C {lab_pin.sym} 880 3400 0 0 {name=l9116 lab=TIMER}
C {lab_pin.sym} 920 3430 0 1 {name=l9117 lab=GND}
C {lab_pin.sym} 920 3400 0 1 {name=l9118 lab=GND}
T {Schmitt input, twice MR1P's W/L as MZBN} 960 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3400 0 0 {name=MTF l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 1 {name=l9119 lab=VDD}
C {lab_pin.sym} 1180 3400 0 0 {name=l9120 lab=RDYB}
C {lab_pin.sym} 1220 3430 0 1 {name=l9121 lab=TRIP}
C {lab_pin.sym} 1220 3400 0 1 {name=l9122 lab=GND}
T {feedback, 0.5/5 um as MZBNF. RDYB falls in 46 to 353 ns (rdy_decide)} 1260 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3660 0 0 {name=CFF model=cap_cmim w=33e-6 l=33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3630 0 1 {name=l9123 lab=FB}
C {lab_pin.sym} 0 3690 0 1 {name=l9124 lab=VDD}
T {feed-forward across the upper divider leg, 1.6 pF, about what FB sees to ground, so the divider stays flat through the 3 to 4 kHz crossover at 10 uA. Bottom plate on VDD to keep its substrate capacitance off FB} 60 3590 0 0 0.2 0.2 {}
