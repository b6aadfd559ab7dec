v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VP}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=VN}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=VS}
C {iopin.sym} 0 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=GND}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=IBIAS}
C {opin.sym} 0 -280 0 0 {name=p7 lab=ZP}
C {opin.sym} 0 -260 0 0 {name=p8 lab=ZN}
C {ipin.sym} 0 -240 0 0 {name=p9 lab=EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MB0 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l1 lab=VS}
C {lab_pin.sym} 380 -400 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 420 -370 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 420 -400 0 1 {name=l4 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -400 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -430 0 1 {name=l5 lab=VS}
C {lab_pin.sym} 640 -400 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 680 -370 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 680 -400 0 1 {name=l8 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -400 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -430 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 900 -400 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 940 -370 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 940 -400 0 1 {name=l12 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -400 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l13 lab=VS}
C {lab_pin.sym} 1160 -400 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1200 -370 0 1 {name=l15 lab=vb}
C {lab_pin.sym} 1200 -400 0 1 {name=l16 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -400 0 0 {name=MB4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -430 0 1 {name=l17 lab=vb}
C {lab_pin.sym} 1420 -400 0 0 {name=l18 lab=vb}
C {lab_pin.sym} 1460 -370 0 1 {name=l19 lab=vb1}
C {lab_pin.sym} 1460 -400 0 1 {name=l20 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -400 0 0 {name=MB5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l21 lab=vb1}
C {lab_pin.sym} 1680 -400 0 0 {name=l22 lab=vb1}
C {lab_pin.sym} 1720 -370 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 1720 -400 0 1 {name=l24 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1960 -400 0 0 {name=CDP model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -430 0 1 {name=l25 lab=VP}
C {lab_pin.sym} 1960 -370 0 1 {name=l26 lab=sense_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -400 0 0 {name=MGP l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -430 0 1 {name=l27 lab=d_p}
C {lab_pin.sym} 2200 -400 0 0 {name=l28 lab=vb}
C {lab_pin.sym} 2240 -370 0 1 {name=l29 lab=sense_p}
C {lab_pin.sym} 2240 -400 0 1 {name=l30 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -400 0 0 {name=MKP l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -430 0 1 {name=l31 lab=VS}
C {lab_pin.sym} 2460 -400 0 0 {name=l32 lab=vb}
C {lab_pin.sym} 2500 -370 0 1 {name=l33 lab=sense_p}
C {lab_pin.sym} 2500 -400 0 1 {name=l34 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -400 0 0 {name=MIP l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -430 0 1 {name=l35 lab=sense_p}
C {lab_pin.sym} 2720 -400 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 2760 -370 0 1 {name=l37 lab=GND}
C {lab_pin.sym} 2760 -400 0 1 {name=l38 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 0 {name=MRP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l39 lab=VS}
C {lab_pin.sym} 380 -180 0 0 {name=l40 lab=IBIAS}
C {lab_pin.sym} 420 -150 0 1 {name=l41 lab=d_p}
C {lab_pin.sym} 420 -180 0 1 {name=l42 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -180 0 0 {name=MXP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -210 0 1 {name=l43 lab=sense_p}
C {lab_pin.sym} 640 -180 0 0 {name=l44 lab=vb1}
C {lab_pin.sym} 680 -150 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 680 -180 0 1 {name=l46 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -180 0 0 {name=MSP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -210 0 1 {name=l47 lab=VS}
C {lab_pin.sym} 900 -180 0 0 {name=l48 lab=d_p}
C {lab_pin.sym} 940 -150 0 1 {name=l49 lab=o2_p}
C {lab_pin.sym} 940 -180 0 1 {name=l50 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -180 0 0 {name=MLP l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -210 0 1 {name=l51 lab=o2_p}
C {lab_pin.sym} 1160 -180 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 1200 -150 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 1200 -180 0 1 {name=l54 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -180 0 0 {name=MIAPP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -210 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1420 -180 0 0 {name=l56 lab=o2_p}
C {lab_pin.sym} 1460 -150 0 1 {name=l57 lab=o3_p}
C {lab_pin.sym} 1460 -180 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -180 0 0 {name=MIAPN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l59 lab=o3_p}
C {lab_pin.sym} 1680 -180 0 0 {name=l60 lab=o2_p}
C {lab_pin.sym} 1720 -150 0 1 {name=l61 lab=GND}
C {lab_pin.sym} 1720 -180 0 1 {name=l62 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -180 0 0 {name=MIBPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -210 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1940 -180 0 0 {name=l64 lab=o3_p}
C {lab_pin.sym} 1980 -150 0 1 {name=l65 lab=o4_p}
C {lab_pin.sym} 1980 -180 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -180 0 0 {name=MIBPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -210 0 1 {name=l67 lab=o4_p}
C {lab_pin.sym} 2200 -180 0 0 {name=l68 lab=o3_p}
C {lab_pin.sym} 2240 -150 0 1 {name=l69 lab=GND}
C {lab_pin.sym} 2240 -180 0 1 {name=l70 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -180 0 0 {name=MICPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -210 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2460 -180 0 0 {name=l72 lab=o4_p}
C {lab_pin.sym} 2500 -150 0 1 {name=l73 lab=o5_p}
C {lab_pin.sym} 2500 -180 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -180 0 0 {name=MICPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -210 0 1 {name=l75 lab=o5_p}
C {lab_pin.sym} 2720 -180 0 0 {name=l76 lab=o4_p}
C {lab_pin.sym} 2760 -150 0 1 {name=l77 lab=GND}
C {lab_pin.sym} 2760 -180 0 1 {name=l78 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 40 0 0 {name=MIDPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 380 40 0 0 {name=l80 lab=o5_p}
C {lab_pin.sym} 420 70 0 1 {name=l81 lab=ZP}
C {lab_pin.sym} 420 40 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 40 0 0 {name=MIDPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 10 0 1 {name=l83 lab=ZP}
C {lab_pin.sym} 640 40 0 0 {name=l84 lab=o5_p}
C {lab_pin.sym} 680 70 0 1 {name=l85 lab=GND}
C {lab_pin.sym} 680 40 0 1 {name=l86 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 920 40 0 0 {name=CWSP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=l87 lab=sense_p}
C {lab_pin.sym} 920 70 0 1 {name=l88 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1180 40 0 0 {name=CWOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1180 10 0 1 {name=l89 lab=ZP}
C {lab_pin.sym} 1180 70 0 1 {name=l90 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1440 40 0 0 {name=CWLP0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 10 0 1 {name=l91 lab=d_p}
C {lab_pin.sym} 1440 70 0 1 {name=l92 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1700 40 0 0 {name=CWLP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 10 0 1 {name=l93 lab=o2_p}
C {lab_pin.sym} 1700 70 0 1 {name=l94 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1960 40 0 0 {name=CWLP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1960 10 0 1 {name=l95 lab=o3_p}
C {lab_pin.sym} 1960 70 0 1 {name=l96 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2220 40 0 0 {name=CWLP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2220 10 0 1 {name=l97 lab=o4_p}
C {lab_pin.sym} 2220 70 0 1 {name=l98 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2480 40 0 0 {name=CWLP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2480 10 0 1 {name=l99 lab=o5_p}
C {lab_pin.sym} 2480 70 0 1 {name=l100 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2740 40 0 0 {name=CDN model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 2740 10 0 1 {name=l101 lab=VN}
C {lab_pin.sym} 2740 70 0 1 {name=l102 lab=sense_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MGN l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l103 lab=d_n}
C {lab_pin.sym} 380 260 0 0 {name=l104 lab=vb}
C {lab_pin.sym} 420 290 0 1 {name=l105 lab=sense_n}
C {lab_pin.sym} 420 260 0 1 {name=l106 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 260 0 0 {name=MKN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 1 {name=l107 lab=VS}
C {lab_pin.sym} 640 260 0 0 {name=l108 lab=vb}
C {lab_pin.sym} 680 290 0 1 {name=l109 lab=sense_n}
C {lab_pin.sym} 680 260 0 1 {name=l110 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 260 0 0 {name=MIN l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 230 0 1 {name=l111 lab=sense_n}
C {lab_pin.sym} 900 260 0 0 {name=l112 lab=nb}
C {lab_pin.sym} 940 290 0 1 {name=l113 lab=GND}
C {lab_pin.sym} 940 260 0 1 {name=l114 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 260 0 0 {name=MRN l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 230 0 1 {name=l115 lab=VS}
C {lab_pin.sym} 1160 260 0 0 {name=l116 lab=IBIAS}
C {lab_pin.sym} 1200 290 0 1 {name=l117 lab=d_n}
C {lab_pin.sym} 1200 260 0 1 {name=l118 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 260 0 0 {name=MXN l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l119 lab=sense_n}
C {lab_pin.sym} 1420 260 0 0 {name=l120 lab=vb1}
C {lab_pin.sym} 1460 290 0 1 {name=l121 lab=GND}
C {lab_pin.sym} 1460 260 0 1 {name=l122 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 260 0 0 {name=MSN l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l123 lab=VS}
C {lab_pin.sym} 1680 260 0 0 {name=l124 lab=d_n}
C {lab_pin.sym} 1720 290 0 1 {name=l125 lab=o2_n}
C {lab_pin.sym} 1720 260 0 1 {name=l126 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 260 0 0 {name=MLN l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 230 0 1 {name=l127 lab=o2_n}
C {lab_pin.sym} 1940 260 0 0 {name=l128 lab=nb}
C {lab_pin.sym} 1980 290 0 1 {name=l129 lab=GND}
C {lab_pin.sym} 1980 260 0 1 {name=l130 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 260 0 0 {name=MIANP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 230 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2200 260 0 0 {name=l132 lab=o2_n}
C {lab_pin.sym} 2240 290 0 1 {name=l133 lab=o3_n}
C {lab_pin.sym} 2240 260 0 1 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 260 0 0 {name=MIANN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 230 0 1 {name=l135 lab=o3_n}
C {lab_pin.sym} 2460 260 0 0 {name=l136 lab=o2_n}
C {lab_pin.sym} 2500 290 0 1 {name=l137 lab=GND}
C {lab_pin.sym} 2500 260 0 1 {name=l138 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 260 0 0 {name=MIBNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 230 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 2720 260 0 0 {name=l140 lab=o3_n}
C {lab_pin.sym} 2760 290 0 1 {name=l141 lab=o4_n}
C {lab_pin.sym} 2760 260 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MIBNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l143 lab=o4_n}
C {lab_pin.sym} 380 480 0 0 {name=l144 lab=o3_n}
C {lab_pin.sym} 420 510 0 1 {name=l145 lab=GND}
C {lab_pin.sym} 420 480 0 1 {name=l146 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 480 0 0 {name=MICNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 640 480 0 0 {name=l148 lab=o4_n}
C {lab_pin.sym} 680 510 0 1 {name=l149 lab=o5_n}
C {lab_pin.sym} 680 480 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 480 0 0 {name=MICNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 450 0 1 {name=l151 lab=o5_n}
C {lab_pin.sym} 900 480 0 0 {name=l152 lab=o4_n}
C {lab_pin.sym} 940 510 0 1 {name=l153 lab=GND}
C {lab_pin.sym} 940 480 0 1 {name=l154 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 480 0 0 {name=MIDNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 450 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1160 480 0 0 {name=l156 lab=o5_n}
C {lab_pin.sym} 1200 510 0 1 {name=l157 lab=ZN}
C {lab_pin.sym} 1200 480 0 1 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=MIDNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l159 lab=ZN}
C {lab_pin.sym} 1420 480 0 0 {name=l160 lab=o5_n}
C {lab_pin.sym} 1460 510 0 1 {name=l161 lab=GND}
C {lab_pin.sym} 1460 480 0 1 {name=l162 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1700 480 0 0 {name=CWSN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l163 lab=sense_n}
C {lab_pin.sym} 1700 510 0 1 {name=l164 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1960 480 0 0 {name=CWON model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1960 450 0 1 {name=l165 lab=ZN}
C {lab_pin.sym} 1960 510 0 1 {name=l166 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2220 480 0 0 {name=CWLN0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l167 lab=d_n}
C {lab_pin.sym} 2220 510 0 1 {name=l168 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2480 480 0 0 {name=CWLN1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2480 450 0 1 {name=l169 lab=o2_n}
C {lab_pin.sym} 2480 510 0 1 {name=l170 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2740 480 0 0 {name=CWLN2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2740 450 0 1 {name=l171 lab=o3_n}
C {lab_pin.sym} 2740 510 0 1 {name=l172 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=CWLN3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 670 0 1 {name=l173 lab=o4_n}
C {lab_pin.sym} 400 730 0 1 {name=l174 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 660 700 0 0 {name=CWLN4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l175 lab=o5_n}
C {lab_pin.sym} 660 730 0 1 {name=l176 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 960 0 0 {name=MHP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l177 lab=VS}
C {lab_pin.sym} 380 960 0 0 {name=l178 lab=EN}
C {lab_pin.sym} 420 990 0 1 {name=l179 lab=d_p}
C {lab_pin.sym} 420 960 0 1 {name=l180 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 960 0 0 {name=MHN l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 930 0 1 {name=l181 lab=VS}
C {lab_pin.sym} 640 960 0 0 {name=l182 lab=EN}
C {lab_pin.sym} 680 990 0 1 {name=l183 lab=d_n}
C {lab_pin.sym} 680 960 0 1 {name=l184 lab=VS}
T {20 nA from the reference} 440 -460 0 0 0.2 0.2 {}
T {10 nA to the sink mirror} 700 -460 0 0 0.2 0.2 {}
T {sink mirror reference} 960 -460 0 0 0.2 0.2 {}
T {10 nA to the gate bias} 1220 -460 0 0 0.2 0.2 {}
T {two diodes put the sense node one VGS up} 1480 -460 0 0 0.2 0.2 {}
T {matched to MB4} 1740 -460 0 0 0.2 0.2 {}
T {8 pF, 1 nA per 125 V/s of pin slope} 2000 -460 0 0 0.2 0.2 {}
T {common gate} 2260 -460 0 0 0.2 0.2 {}
T {a fortieth of the sink from VS, sets the trip slope and pulls sense back after a fast fall} 2520 -460 0 0 0.2 0.2 {}
T {10 nA sink of the sense node} 2780 -460 0 0 0.2 0.2 {}
T {10 nA load, equal to the sink} 440 -240 0 0 0.2 0.2 {}
T {clamps sense after a fast rise} 700 -240 0 0 0.2 0.2 {}
T {second stage} 960 -240 0 0 0.2 0.2 {}
T {second stage load, 10 nA} 1220 -240 0 0 0.2 0.2 {}
T {hv, takes the VS level output} 1480 -240 0 0 0.2 0.2 {}
T {lv chain for a sub-nanosecond edge} 2000 -240 0 0 0.2 0.2 {}
T {lv chain} 2520 -240 0 0 0.2 0.2 {}
T {lv output stage} 440 -20 0 0 0.2 0.2 {}
T {wire load} 960 -20 0 0 0.2 0.2 {}
T {wire load} 1220 -20 0 0 0.2 0.2 {}
T {wire load} 1480 -20 0 0 0.2 0.2 {}
T {8 pF, 1 nA per 125 V/s of pin slope} 2780 -20 0 0 0.2 0.2 {}
T {common gate} 440 200 0 0 0.2 0.2 {}
T {a fortieth of the sink from VS, sets the trip slope and pulls sense back after a fast fall} 700 200 0 0 0.2 0.2 {}
T {10 nA sink of the sense node} 960 200 0 0 0.2 0.2 {}
T {10 nA load, equal to the sink} 1220 200 0 0 0.2 0.2 {}
T {clamps sense after a fast rise} 1480 200 0 0 0.2 0.2 {}
T {second stage} 1740 200 0 0 0.2 0.2 {}
T {second stage load, 10 nA} 2000 200 0 0 0.2 0.2 {}
T {hv, takes the VS level output} 2260 200 0 0 0.2 0.2 {}
T {lv chain for a sub-nanosecond edge} 2780 200 0 0 0.2 0.2 {}
T {lv chain} 700 420 0 0 0.2 0.2 {}
T {lv output stage} 1220 420 0 0 0.2 0.2 {}
T {wire load} 1740 420 0 0 0.2 0.2 {}
T {wire load} 2000 420 0 0 0.2 0.2 {}
T {wire load} 2260 420 0 0 0.2 0.2 {}
T {holds the second stage off until Rdy, so no edge reaches an unpowered VDD domain} 440 900 0 0 0.2 0.2 {}
T {same for the VN side} 700 900 0 0 0.2 0.2 {}
