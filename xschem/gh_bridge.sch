v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VP}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VN}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=X}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=YB}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=M}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=R}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=VS}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=GND}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=MODE2}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=MODE2_B}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=LINKOFF}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=LINKOFF_B}
T {bridge diodes} -100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MD1 l=0.45u w=1350u ng=150 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=GND}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=GND}
T {D1, W/L = 3000 for 0.6 V at slow at the pump peak} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MD2 l=0.4u w=1200u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l5 lab=X}
C {lab_pin.sym} 580 -200 0 0 {name=l6 lab=M}
C {lab_pin.sym} 620 -170 0 1 {name=l7 lab=M}
C {lab_pin.sym} 620 -200 0 1 {name=l8 lab=M}
T {D2, W/L = 3000, well on M} 660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MD3 l=0.4u w=1200u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l9 lab=R}
C {lab_pin.sym} 1180 -200 0 0 {name=l10 lab=y}
C {lab_pin.sym} 1220 -170 0 1 {name=l11 lab=y}
C {lab_pin.sym} 1220 -200 0 1 {name=l12 lab=y}
T {D3, W/L = 3000, well on y} 1260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MD4 l=0.4u w=1200u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l13 lab=y}
C {lab_pin.sym} 1780 -200 0 0 {name=l14 lab=VS}
C {lab_pin.sym} 1820 -170 0 1 {name=l15 lab=VS}
C {lab_pin.sym} 1820 -200 0 1 {name=l16 lab=VS}
T {D4, W/L = 3000, well on VS} 1860 -160 0 0 0.2 0.2 {}
T {links} -100 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MKG l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=VN}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=VBOOT}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=GND}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=GND}
T {K_G, 60 uA both ways with VBOOT near 1 V} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MKM l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=M}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=VNEG}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=R}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=M}
T {K_M, carries the CD charging current} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MKC1 l=0.4u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l25 lab=cs}
C {lab_pin.sym} 1180 100 0 0 {name=l26 lab=gc}
C {lab_pin.sym} 1220 130 0 1 {name=l27 lab=YB}
C {lab_pin.sym} 1220 100 0 1 {name=l28 lab=cs}
T {K_C, back to back on cs} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 100 0 0 {name=MKC2 l=0.4u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l29 lab=cs}
C {lab_pin.sym} 1780 100 0 0 {name=l30 lab=gc}
C {lab_pin.sym} 1820 130 0 1 {name=l31 lab=y}
C {lab_pin.sym} 1820 100 0 1 {name=l32 lab=cs}
T {K_C, stage-2 clamp and peak current both ways} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 100 0 0 {name=RKC w=0.5e-6 l=80e-6 b=20 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 2400 70 0 1 {name=l33 lab=VNEG}
C {lab_pin.sym} 2400 130 0 1 {name=l34 lab=gc}
T {5 MOhm, lets the gate leave VNEG in mode 2} 2460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 100 0 0 {name=MKCG l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l35 lab=cs}
C {lab_pin.sym} 2980 100 0 0 {name=l36 lab=LINKOFF_B}
C {lab_pin.sym} 3020 130 0 1 {name=l37 lab=gc}
C {lab_pin.sym} 3020 100 0 1 {name=l38 lab=cs}
T {puts the K_C gate on cs in mode 2, y stays within V_D of VS so it is off in mode 1} 3060 140 0 0 0.2 0.2 {}
T {mode switches} -100 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MSP l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l39 lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=gp}
C {lab_pin.sym} 20 430 0 1 {name=l41 lab=VP}
C {lab_pin.sym} 20 400 0 1 {name=l42 lab=X}
T {S_P, p+ only on VP, gate rides on VP in mode 2} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MSN l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l43 lab=y}
C {lab_pin.sym} 580 400 0 0 {name=l44 lab=gn}
C {lab_pin.sym} 620 430 0 1 {name=l45 lab=VN}
C {lab_pin.sym} 620 400 0 1 {name=l46 lab=y}
T {S_N, bridge current while VN is high} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MSNN l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l47 lab=y}
C {lab_pin.sym} 1180 400 0 0 {name=l48 lab=MODE2}
C {lab_pin.sym} 1220 430 0 1 {name=l49 lab=VN}
C {lab_pin.sym} 1220 400 0 1 {name=l50 lab=GND}
T {S_N low side, VN stays near GND in mode 1} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MSO l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l51 lab=VS}
C {lab_pin.sym} 1780 400 0 0 {name=l52 lab=go}
C {lab_pin.sym} 1820 430 0 1 {name=l53 lab=M}
C {lab_pin.sym} 1820 400 0 1 {name=l54 lab=VS}
T {S_O, D2 current into VS in mode 2} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MSG l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l55 lab=R}
C {lab_pin.sym} 2380 400 0 0 {name=l56 lab=MODE2}
C {lab_pin.sym} 2420 430 0 1 {name=l57 lab=GND}
C {lab_pin.sym} 2420 400 0 1 {name=l58 lab=GND}
T {S_G, R never goes below GND} 2460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=MSB l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l59 lab=YB}
C {lab_pin.sym} 2980 400 0 0 {name=l60 lab=gb}
C {lab_pin.sym} 3020 430 0 1 {name=l61 lab=X}
C {lab_pin.sym} 3020 400 0 1 {name=l62 lab=YB}
T {S_B, carries only the charge of CB} 3060 440 0 0 0.2 0.2 {}
T {gate drive} -100 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MPUP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l63 lab=X}
C {lab_pin.sym} -20 700 0 0 {name=l64 lab=MODE2}
C {lab_pin.sym} 20 730 0 1 {name=l65 lab=gp}
C {lab_pin.sym} 20 700 0 1 {name=l66 lab=X}
T {weak pull-up, gate on MODE2 so it is off in mode 2} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MPUN l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l67 lab=y}
C {lab_pin.sym} 580 700 0 0 {name=l68 lab=MODE2}
C {lab_pin.sym} 620 730 0 1 {name=l69 lab=gn}
C {lab_pin.sym} 620 700 0 1 {name=l70 lab=y}
T {weak pull-up, gate on MODE2 so it is off in mode 2} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=MPDN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l71 lab=gn}
C {lab_pin.sym} 1180 700 0 0 {name=l72 lab=MODE2}
C {lab_pin.sym} 1220 730 0 1 {name=l73 lab=GND}
C {lab_pin.sym} 1220 700 0 1 {name=l74 lab=GND}
T {pull-down, only a gate to discharge} 1260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=MPUO l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l75 lab=VS}
C {lab_pin.sym} 1780 700 0 0 {name=l76 lab=MODE2}
C {lab_pin.sym} 1820 730 0 1 {name=l77 lab=go}
C {lab_pin.sym} 1820 700 0 1 {name=l78 lab=VS}
T {weak pull-up, gate on MODE2 so it is off in mode 2} 1860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 700 0 0 {name=MPDO l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l79 lab=go}
C {lab_pin.sym} 2380 700 0 0 {name=l80 lab=MODE2}
C {lab_pin.sym} 2420 730 0 1 {name=l81 lab=GND}
C {lab_pin.sym} 2420 700 0 1 {name=l82 lab=GND}
T {pull-down, only a gate to discharge} 2460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 700 0 0 {name=MPUB l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l83 lab=YB}
C {lab_pin.sym} 2980 700 0 0 {name=l84 lab=MODE2}
C {lab_pin.sym} 3020 730 0 1 {name=l85 lab=gb}
C {lab_pin.sym} 3020 700 0 1 {name=l86 lab=YB}
T {weak pull-up, gate on MODE2 so it is off in mode 2} 3060 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 700 0 0 {name=MPDB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l87 lab=gb}
C {lab_pin.sym} 3580 700 0 0 {name=l88 lab=MODE2}
C {lab_pin.sym} 3620 730 0 1 {name=l89 lab=GND}
C {lab_pin.sym} 3620 700 0 1 {name=l90 lab=GND}
T {pull-down, only a gate to discharge} 3660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 700 0 0 {name=CGP model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 670 0 1 {name=l91 lab=VP}
C {lab_pin.sym} 4200 730 0 1 {name=l92 lab=gp}
T {3 pF, ten times the S_P gate} 4260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 700 0 0 {name=MCP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 670 0 1 {name=l93 lab=gp}
C {lab_pin.sym} 4780 700 0 0 {name=l94 lab=MODE2_B}
C {lab_pin.sym} 4820 730 0 1 {name=l95 lab=MODE2_B}
C {lab_pin.sym} 4820 700 0 1 {name=l96 lab=MODE2_B}
T {clamps gp a diode above MODE2_B, p+ only because gp goes below GND} 4860 740 0 0 0.2 0.2 {}
T {vboot pump} -100 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CBP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l97 lab=VP}
C {lab_pin.sym} 0 1030 0 1 {name=l98 lab=bp}
T {2.4 pF, a few nA at 200 Hz} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MBP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l99 lab=GND}
C {lab_pin.sym} 580 1000 0 0 {name=l100 lab=GND}
C {lab_pin.sym} 620 1030 0 1 {name=l101 lab=bp}
C {lab_pin.sym} 620 1000 0 1 {name=l102 lab=GND}
T {pump clamp, nA only} 660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MBP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l103 lab=bp}
C {lab_pin.sym} 1180 1000 0 0 {name=l104 lab=VBOOT}
C {lab_pin.sym} 1220 1030 0 1 {name=l105 lab=VBOOT}
C {lab_pin.sym} 1220 1000 0 1 {name=l106 lab=VBOOT}
T {pump diode, nA only} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=CBN model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l107 lab=VN}
C {lab_pin.sym} 1800 1030 0 1 {name=l108 lab=bn}
T {2.4 pF, VN swings until K_G closes} 1860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=MBN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l109 lab=GND}
C {lab_pin.sym} 2380 1000 0 0 {name=l110 lab=GND}
C {lab_pin.sym} 2420 1030 0 1 {name=l111 lab=bn}
C {lab_pin.sym} 2420 1000 0 1 {name=l112 lab=GND}
T {pump clamp} 2460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1000 0 0 {name=MBN2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l113 lab=bn}
C {lab_pin.sym} 2980 1000 0 0 {name=l114 lab=VBOOT}
C {lab_pin.sym} 3020 1030 0 1 {name=l115 lab=VBOOT}
C {lab_pin.sym} 3020 1000 0 1 {name=l116 lab=VBOOT}
T {pump diode} 3060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1000 0 0 {name=CBH model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 970 0 1 {name=l117 lab=VBOOT}
C {lab_pin.sym} 3600 1030 0 1 {name=l118 lab=GND}
T {1 pF hold} 3660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1000 0 0 {name=MBK1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 1 {name=l119 lab=VBOOT}
C {lab_pin.sym} 4180 1000 0 0 {name=l120 lab=VBOOT}
C {lab_pin.sym} 4220 1030 0 1 {name=l121 lab=bk1}
C {lab_pin.sym} 4220 1000 0 1 {name=l122 lab=GND}
T {clamp, VBOOT settles near 1.4 V at tt, keeps K_G within rating at higher V_OC} 4260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1000 0 0 {name=MBK2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 970 0 1 {name=l123 lab=bk1}
C {lab_pin.sym} 4780 1000 0 0 {name=l124 lab=bk1}
C {lab_pin.sym} 4820 1030 0 1 {name=l125 lab=bk2}
C {lab_pin.sym} 4820 1000 0 1 {name=l126 lab=GND}
T {clamp chain} 4860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1000 0 0 {name=MBK3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 970 0 1 {name=l127 lab=bk2}
C {lab_pin.sym} 5380 1000 0 0 {name=l128 lab=bk2}
C {lab_pin.sym} 5420 1030 0 1 {name=l129 lab=GND}
C {lab_pin.sym} 5420 1000 0 1 {name=l130 lab=GND}
T {clamp chain} 5460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 1000 0 0 {name=MBC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 970 0 1 {name=l131 lab=VBOOT}
C {lab_pin.sym} 5980 1000 0 0 {name=l132 lab=LINKOFF}
C {lab_pin.sym} 6020 1030 0 1 {name=l133 lab=GND}
C {lab_pin.sym} 6020 1000 0 1 {name=l134 lab=GND}
T {clear, gate load only} 6060 1040 0 0 0.2 0.2 {}
T {vneg pump} -100 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CNP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l135 lab=VP}
C {lab_pin.sym} 0 1330 0 1 {name=l136 lab=na}
T {2.4 pF, a few nA at 200 Hz} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1300 0 0 {name=MNP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l137 lab=na}
C {lab_pin.sym} 580 1300 0 0 {name=l138 lab=wl}
C {lab_pin.sym} 620 1330 0 1 {name=l139 lab=wl}
C {lab_pin.sym} 620 1300 0 1 {name=l140 lab=wl}
T {clamps to wl so that na stays within a diode of VS in mode 2} 660 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1300 0 0 {name=MNP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l141 lab=VNEG}
C {lab_pin.sym} 1180 1300 0 0 {name=l142 lab=na}
C {lab_pin.sym} 1220 1330 0 1 {name=l143 lab=na}
C {lab_pin.sym} 1220 1300 0 1 {name=l144 lab=wl}
T {well on wl, above VNEG in both modes} 1260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1300 0 0 {name=CNH model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 1 {name=l145 lab=GND}
C {lab_pin.sym} 1800 1330 0 1 {name=l146 lab=VNEG}
T {4 pF hold, swamps the link gates} 1860 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1300 0 0 {name=MNK1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l147 lab=GND}
C {lab_pin.sym} 2380 1300 0 0 {name=l148 lab=nk}
C {lab_pin.sym} 2420 1330 0 1 {name=l149 lab=nk}
C {lab_pin.sym} 2420 1300 0 1 {name=l150 lab=wl}
T {clamp, VNEG settles near -1.1 V at tt, keeps the link gates within rating} 2460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1300 0 0 {name=MNK2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 1 {name=l151 lab=nk}
C {lab_pin.sym} 2980 1300 0 0 {name=l152 lab=VNEG}
C {lab_pin.sym} 3020 1330 0 1 {name=l153 lab=VNEG}
C {lab_pin.sym} 3020 1300 0 1 {name=l154 lab=wl}
T {clamp chain} 3060 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1300 0 0 {name=MWN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1270 0 1 {name=l155 lab=wl}
C {lab_pin.sym} 3580 1300 0 0 {name=l156 lab=VBOOT}
C {lab_pin.sym} 3620 1330 0 1 {name=l157 lab=GND}
C {lab_pin.sym} 3620 1300 0 1 {name=l158 lab=GND}
T {holds the pump wells at GND in mode 1 without loading LINKOFF} 3660 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1300 0 0 {name=MWP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1270 0 1 {name=l159 lab=VS}
C {lab_pin.sym} 4180 1300 0 0 {name=l160 lab=LINKOFF_B}
C {lab_pin.sym} 4220 1330 0 1 {name=l161 lab=wl}
C {lab_pin.sym} 4220 1300 0 1 {name=l162 lab=VS}
T {lifts the pump wells to VS in mode 2} 4260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 1300 0 0 {name=MNC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1270 0 1 {name=l163 lab=VS}
C {lab_pin.sym} 4780 1300 0 0 {name=l164 lab=LINKOFF_B}
C {lab_pin.sym} 4820 1330 0 1 {name=l165 lab=VNEG}
C {lab_pin.sym} 4820 1300 0 1 {name=l166 lab=VS}
T {clear, gate load only} 4860 1340 0 0 0.2 0.2 {}
