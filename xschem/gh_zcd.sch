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
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MB0 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l1 lab=VS}
C {lab_pin.sym} 380 -400 0 0 {name=l2 lab=ibias_mirror}
C {lab_pin.sym} 420 -370 0 1 {name=l3 lab=ibias_mirror}
C {lab_pin.sym} 420 -400 0 1 {name=l4 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -400 0 0 {name=MB1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -430 0 1 {name=l5 lab=VS}
C {lab_pin.sym} 700 -400 0 0 {name=l6 lab=ibias_mirror}
C {lab_pin.sym} 740 -370 0 1 {name=l7 lab=up_bias}
C {lab_pin.sym} 740 -400 0 1 {name=l8 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -400 0 0 {name=MB2 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=l9 lab=up_bias}
C {lab_pin.sym} 1020 -400 0 0 {name=l10 lab=up_bias}
C {lab_pin.sym} 1060 -370 0 1 {name=l11 lab=replica}
C {lab_pin.sym} 1060 -400 0 1 {name=l12 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -400 0 0 {name=MB3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -430 0 1 {name=l13 lab=replica}
C {lab_pin.sym} 1340 -400 0 0 {name=l14 lab=GND}
C {lab_pin.sym} 1380 -370 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 1380 -400 0 1 {name=l16 lab=replica}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -400 0 0 {name=MB4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 1 {name=l17 lab=VS}
C {lab_pin.sym} 1660 -400 0 0 {name=l18 lab=ibias_mirror}
C {lab_pin.sym} 1700 -370 0 1 {name=l19 lab=sink_bias}
C {lab_pin.sym} 1700 -400 0 1 {name=l20 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -400 0 0 {name=MB5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l21 lab=sink_bias}
C {lab_pin.sym} 1980 -400 0 0 {name=l22 lab=sink_bias}
C {lab_pin.sym} 2020 -370 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 2020 -400 0 1 {name=l24 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -400 0 0 {name=MEP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -430 0 1 {name=l25 lab=VS}
C {lab_pin.sym} 2300 -400 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 2340 -370 0 1 {name=l27 lab=en_b}
C {lab_pin.sym} 2340 -400 0 1 {name=l28 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -400 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -430 0 1 {name=l29 lab=en_b}
C {lab_pin.sym} 2620 -400 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 2660 -370 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 2660 -400 0 1 {name=l32 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 -120 0 0 {name=CDP model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -150 0 1 {name=l33 lab=VP}
C {lab_pin.sym} 400 -90 0 1 {name=l34 lab=sense_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -120 0 0 {name=MUP l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -150 0 1 {name=l35 lab=VS}
C {lab_pin.sym} 700 -120 0 0 {name=l36 lab=up_bias}
C {lab_pin.sym} 740 -90 0 1 {name=l37 lab=sense_p}
C {lab_pin.sym} 740 -120 0 1 {name=l38 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -120 0 0 {name=MDP l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -150 0 1 {name=l39 lab=sense_p}
C {lab_pin.sym} 1020 -120 0 0 {name=l40 lab=GND}
C {lab_pin.sym} 1060 -90 0 1 {name=l41 lab=GND}
C {lab_pin.sym} 1060 -120 0 1 {name=l42 lab=sense_p}
C {sg13g2_pr/cap_cpara.sym} 1360 -120 0 0 {name=CWSP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1360 -150 0 1 {name=l43 lab=sense_p}
C {lab_pin.sym} 1360 -90 0 1 {name=l44 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1680 -120 0 0 {name=CDN model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -150 0 1 {name=l45 lab=VN}
C {lab_pin.sym} 1680 -90 0 1 {name=l46 lab=sense_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -120 0 0 {name=MUN l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -150 0 1 {name=l47 lab=VS}
C {lab_pin.sym} 1980 -120 0 0 {name=l48 lab=up_bias}
C {lab_pin.sym} 2020 -90 0 1 {name=l49 lab=sense_n}
C {lab_pin.sym} 2020 -120 0 1 {name=l50 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -120 0 0 {name=MDN l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -150 0 1 {name=l51 lab=sense_n}
C {lab_pin.sym} 2300 -120 0 0 {name=l52 lab=GND}
C {lab_pin.sym} 2340 -90 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 2340 -120 0 1 {name=l54 lab=sense_n}
C {sg13g2_pr/cap_cpara.sym} 2640 -120 0 0 {name=CWSN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2640 -150 0 1 {name=l55 lab=sense_n}
C {lab_pin.sym} 2640 -90 0 1 {name=l56 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 160 0 0 {name=MTP l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l57 lab=VS}
C {lab_pin.sym} 380 160 0 0 {name=l58 lab=ibias_mirror}
C {lab_pin.sym} 420 190 0 1 {name=l59 lab=tail_p}
C {lab_pin.sym} 420 160 0 1 {name=l60 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 160 0 0 {name=MAP l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l61 lab=tail_p}
C {lab_pin.sym} 700 160 0 0 {name=l62 lab=sense_p}
C {lab_pin.sym} 740 190 0 1 {name=l63 lab=cmp_p}
C {lab_pin.sym} 740 160 0 1 {name=l64 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 160 0 0 {name=MOP l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l65 lab=tail_p}
C {lab_pin.sym} 1020 160 0 0 {name=l66 lab=sense_n}
C {lab_pin.sym} 1060 190 0 1 {name=l67 lab=mirror_p}
C {lab_pin.sym} 1060 160 0 1 {name=l68 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 160 0 0 {name=MLP l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 130 0 1 {name=l69 lab=mirror_p}
C {lab_pin.sym} 1340 160 0 0 {name=l70 lab=mirror_p}
C {lab_pin.sym} 1380 190 0 1 {name=l71 lab=GND}
C {lab_pin.sym} 1380 160 0 1 {name=l72 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 160 0 0 {name=MKP l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l73 lab=cmp_p}
C {lab_pin.sym} 1660 160 0 0 {name=l74 lab=mirror_p}
C {lab_pin.sym} 1700 190 0 1 {name=l75 lab=GND}
C {lab_pin.sym} 1700 160 0 1 {name=l76 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 160 0 0 {name=MFP l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l77 lab=cmp_p}
C {lab_pin.sym} 1980 160 0 0 {name=l78 lab=sink_bias}
C {lab_pin.sym} 2020 190 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 2020 160 0 1 {name=l80 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 160 0 0 {name=MCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 130 0 1 {name=l81 lab=cmp_p}
C {lab_pin.sym} 2300 160 0 0 {name=l82 lab=en_b}
C {lab_pin.sym} 2340 190 0 1 {name=l83 lab=GND}
C {lab_pin.sym} 2340 160 0 1 {name=l84 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 160 0 0 {name=MSP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 130 0 1 {name=l85 lab=idle_p}
C {lab_pin.sym} 2620 160 0 0 {name=l86 lab=cmp_p}
C {lab_pin.sym} 2660 190 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 2660 160 0 1 {name=l88 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 160 0 0 {name=MRP l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 130 0 1 {name=l89 lab=VS}
C {lab_pin.sym} 2940 160 0 0 {name=l90 lab=ibias_mirror}
C {lab_pin.sym} 2980 190 0 1 {name=l91 lab=idle_p}
C {lab_pin.sym} 2980 160 0 1 {name=l92 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 160 0 0 {name=MHP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 130 0 1 {name=l93 lab=VS}
C {lab_pin.sym} 3260 160 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 3300 190 0 1 {name=l95 lab=idle_p}
C {lab_pin.sym} 3300 160 0 1 {name=l96 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MIAPP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l98 lab=idle_p}
C {lab_pin.sym} 420 430 0 1 {name=l99 lab=level_p}
C {lab_pin.sym} 420 400 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MIAPN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l101 lab=level_p}
C {lab_pin.sym} 700 400 0 0 {name=l102 lab=idle_p}
C {lab_pin.sym} 740 430 0 1 {name=l103 lab=GND}
C {lab_pin.sym} 740 400 0 1 {name=l104 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MIBPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l106 lab=level_p}
C {lab_pin.sym} 1060 430 0 1 {name=l107 lab=buffer_p}
C {lab_pin.sym} 1060 400 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 400 0 0 {name=MIBPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l109 lab=buffer_p}
C {lab_pin.sym} 1340 400 0 0 {name=l110 lab=level_p}
C {lab_pin.sym} 1380 430 0 1 {name=l111 lab=GND}
C {lab_pin.sym} 1380 400 0 1 {name=l112 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MIDPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1660 400 0 0 {name=l114 lab=buffer_p}
C {lab_pin.sym} 1700 430 0 1 {name=l115 lab=ZP}
C {lab_pin.sym} 1700 400 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MIDPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l117 lab=ZP}
C {lab_pin.sym} 1980 400 0 0 {name=l118 lab=buffer_p}
C {lab_pin.sym} 2020 430 0 1 {name=l119 lab=GND}
C {lab_pin.sym} 2020 400 0 1 {name=l120 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 400 640 0 0 {name=CWCP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 610 0 1 {name=l121 lab=cmp_p}
C {lab_pin.sym} 400 670 0 1 {name=l122 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 720 640 0 0 {name=CWIP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l123 lab=idle_p}
C {lab_pin.sym} 720 670 0 1 {name=l124 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1040 640 0 0 {name=CWLP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 610 0 1 {name=l125 lab=level_p}
C {lab_pin.sym} 1040 670 0 1 {name=l126 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1360 640 0 0 {name=CWBP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 610 0 1 {name=l127 lab=buffer_p}
C {lab_pin.sym} 1360 670 0 1 {name=l128 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1680 640 0 0 {name=CWOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 610 0 1 {name=l129 lab=ZP}
C {lab_pin.sym} 1680 670 0 1 {name=l130 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MTN l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l131 lab=VS}
C {lab_pin.sym} 380 900 0 0 {name=l132 lab=ibias_mirror}
C {lab_pin.sym} 420 930 0 1 {name=l133 lab=tail_n}
C {lab_pin.sym} 420 900 0 1 {name=l134 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 900 0 0 {name=MAN l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l135 lab=tail_n}
C {lab_pin.sym} 700 900 0 0 {name=l136 lab=sense_n}
C {lab_pin.sym} 740 930 0 1 {name=l137 lab=cmp_n}
C {lab_pin.sym} 740 900 0 1 {name=l138 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 900 0 0 {name=MON l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l139 lab=tail_n}
C {lab_pin.sym} 1020 900 0 0 {name=l140 lab=sense_p}
C {lab_pin.sym} 1060 930 0 1 {name=l141 lab=mirror_n}
C {lab_pin.sym} 1060 900 0 1 {name=l142 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 900 0 0 {name=MLN l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 870 0 1 {name=l143 lab=mirror_n}
C {lab_pin.sym} 1340 900 0 0 {name=l144 lab=mirror_n}
C {lab_pin.sym} 1380 930 0 1 {name=l145 lab=GND}
C {lab_pin.sym} 1380 900 0 1 {name=l146 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 900 0 0 {name=MKN l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l147 lab=cmp_n}
C {lab_pin.sym} 1660 900 0 0 {name=l148 lab=mirror_n}
C {lab_pin.sym} 1700 930 0 1 {name=l149 lab=GND}
C {lab_pin.sym} 1700 900 0 1 {name=l150 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MFN l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l151 lab=cmp_n}
C {lab_pin.sym} 1980 900 0 0 {name=l152 lab=sink_bias}
C {lab_pin.sym} 2020 930 0 1 {name=l153 lab=GND}
C {lab_pin.sym} 2020 900 0 1 {name=l154 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 900 0 0 {name=MCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 870 0 1 {name=l155 lab=cmp_n}
C {lab_pin.sym} 2300 900 0 0 {name=l156 lab=en_b}
C {lab_pin.sym} 2340 930 0 1 {name=l157 lab=GND}
C {lab_pin.sym} 2340 900 0 1 {name=l158 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 900 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 870 0 1 {name=l159 lab=idle_n}
C {lab_pin.sym} 2620 900 0 0 {name=l160 lab=cmp_n}
C {lab_pin.sym} 2660 930 0 1 {name=l161 lab=GND}
C {lab_pin.sym} 2660 900 0 1 {name=l162 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 900 0 0 {name=MRN l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 870 0 1 {name=l163 lab=VS}
C {lab_pin.sym} 2940 900 0 0 {name=l164 lab=ibias_mirror}
C {lab_pin.sym} 2980 930 0 1 {name=l165 lab=idle_n}
C {lab_pin.sym} 2980 900 0 1 {name=l166 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 900 0 0 {name=MHN l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 870 0 1 {name=l167 lab=VS}
C {lab_pin.sym} 3260 900 0 0 {name=l168 lab=EN}
C {lab_pin.sym} 3300 930 0 1 {name=l169 lab=idle_n}
C {lab_pin.sym} 3300 900 0 1 {name=l170 lab=VS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1140 0 0 {name=MIANP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1110 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 380 1140 0 0 {name=l172 lab=idle_n}
C {lab_pin.sym} 420 1170 0 1 {name=l173 lab=level_n}
C {lab_pin.sym} 420 1140 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1140 0 0 {name=MIANN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1110 0 1 {name=l175 lab=level_n}
C {lab_pin.sym} 700 1140 0 0 {name=l176 lab=idle_n}
C {lab_pin.sym} 740 1170 0 1 {name=l177 lab=GND}
C {lab_pin.sym} 740 1140 0 1 {name=l178 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1140 0 0 {name=MIBNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1020 1140 0 0 {name=l180 lab=level_n}
C {lab_pin.sym} 1060 1170 0 1 {name=l181 lab=buffer_n}
C {lab_pin.sym} 1060 1140 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1140 0 0 {name=MIBNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1110 0 1 {name=l183 lab=buffer_n}
C {lab_pin.sym} 1340 1140 0 0 {name=l184 lab=level_n}
C {lab_pin.sym} 1380 1170 0 1 {name=l185 lab=GND}
C {lab_pin.sym} 1380 1140 0 1 {name=l186 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1140 0 0 {name=MIDNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1110 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1660 1140 0 0 {name=l188 lab=buffer_n}
C {lab_pin.sym} 1700 1170 0 1 {name=l189 lab=ZN}
C {lab_pin.sym} 1700 1140 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1140 0 0 {name=MIDNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1110 0 1 {name=l191 lab=ZN}
C {lab_pin.sym} 1980 1140 0 0 {name=l192 lab=buffer_n}
C {lab_pin.sym} 2020 1170 0 1 {name=l193 lab=GND}
C {lab_pin.sym} 2020 1140 0 1 {name=l194 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 400 1380 0 0 {name=CWCN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1350 0 1 {name=l195 lab=cmp_n}
C {lab_pin.sym} 400 1410 0 1 {name=l196 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 720 1380 0 0 {name=CWIN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 1350 0 1 {name=l197 lab=idle_n}
C {lab_pin.sym} 720 1410 0 1 {name=l198 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1040 1380 0 0 {name=CWLN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1350 0 1 {name=l199 lab=level_n}
C {lab_pin.sym} 1040 1410 0 1 {name=l200 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1360 1380 0 0 {name=CWBN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 1350 0 1 {name=l201 lab=buffer_n}
C {lab_pin.sym} 1360 1410 0 1 {name=l202 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1680 1380 0 0 {name=CWON model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 1350 0 1 {name=l203 lab=ZN}
C {lab_pin.sym} 1680 1410 0 1 {name=l204 lab=GND}
T {diode for the reference's 19 nA, so 2 um
of mirror width is 3.8 nA} 440 -478 0 0 0.2 0.2 {}
T {3.8 nA into the replica} 760 -464 0 0 0.2 0.2 {}
T {replica of MUP and MUN at 2.5 times
their width, so each sense node rests at
1.5 nA} 1080 -492 0 0 0.2 0.2 {}
T {replica of MDP and MDN} 1400 -464 0 0 0.2 0.2 {}
T {3.8 nA for the NMOS bias} 1720 -464 0 0 0.2 0.2 {}
T {diode of the offset sinks} 2040 -464 0 0 0.2 0.2 {}
T {EN inverted for the comparator clamps} 2360 -464 0 0 0.2 0.2 {}
T {minimum hv NMOS of the EN inverter} 2680 -464 0 0 0.2 0.2 {}
T {8 pF into about 10 MOhm, a 77 us
differentiator} 440 -198 0 0 0.2 0.2 {}
T {common gate, sources the current of a
falling VP} 760 -198 0 0 0.2 0.2 {}
T {common gate, sinks the current of a
rising VP; lv so that the stack fits in
VS = 1.4 V at ss} 1080 -212 0 0 0.2 0.2 {}
T {wire load} 1400 -184 0 0 0.2 0.2 {}
T {matched to CDP} 1720 -184 0 0 0.2 0.2 {}
T {matched to MUP} 2040 -184 0 0 0.2 0.2 {}
T {matched to MDP} 2360 -184 0 0 0.2 0.2 {}
T {wire load} 2680 -184 0 0 0.2 0.2 {}
T {19 nA tail} 440 96 0 0 0.2 0.2 {}
T {input pair, 0.3 mV sigma each} 760 96 0 0 0.2 0.2 {}
T {matched to MAP} 1080 96 0 0 0.2 0.2 {}
T {mirror load, 0.7 mV sigma each} 1400 96 0 0 0.2 0.2 {}
T {matched to MLP} 1720 96 0 0 0.2 0.2 {}
T {intended offset, 2.4 nA against the 19
nA tail: the pair must tip by 9 mV,
about 7 sigma of mismatch, before the
output rises} 2040 54 0 0 0.2 0.2 {}
T {holds the comparator off while EN is low} 2360 96 0 0 0.2 0.2 {}
T {second stage} 2680 96 0 0 0.2 0.2 {}
T {second stage load, 7.6 nA} 3000 96 0 0 0.2 0.2 {}
T {holds idle_p high while EN is low, with
or without bias} 3320 82 0 0 0.2 0.2 {}
T {hv, takes the VS-level idle_p} 440 336 0 0 0.2 0.2 {}
T {minimum hv NMOS} 760 336 0 0 0.2 0.2 {}
T {lv chain sharpens the edge} 1080 336 0 0 0.2 0.2 {}
T {half the PMOS width} 1400 336 0 0 0.2 0.2 {}
T {lv output stage, 1.4 ns rise into two
gate loads} 1720 322 0 0 0.2 0.2 {}
T {half the PMOS width} 2040 336 0 0 0.2 0.2 {}
T {wire load} 440 576 0 0 0.2 0.2 {}
T {wire load} 760 576 0 0 0.2 0.2 {}
T {wire load} 1080 576 0 0 0.2 0.2 {}
T {wire load} 1400 576 0 0 0.2 0.2 {}
T {wire load} 1720 576 0 0 0.2 0.2 {}
T {19 nA tail} 440 836 0 0 0.2 0.2 {}
T {input pair, 0.3 mV sigma each} 760 836 0 0 0.2 0.2 {}
T {matched to MAN} 1080 836 0 0 0.2 0.2 {}
T {mirror load, 0.7 mV sigma each} 1400 836 0 0 0.2 0.2 {}
T {matched to MLN} 1720 836 0 0 0.2 0.2 {}
T {intended offset, 2.4 nA against the 19
nA tail} 2040 822 0 0 0.2 0.2 {}
T {holds the comparator off while EN is low} 2360 836 0 0 0.2 0.2 {}
T {second stage} 2680 836 0 0 0.2 0.2 {}
T {second stage load, 7.6 nA} 3000 836 0 0 0.2 0.2 {}
T {holds idle_n high while EN is low, with
or without bias} 3320 822 0 0 0.2 0.2 {}
T {hv, takes the VS-level idle_n} 440 1076 0 0 0.2 0.2 {}
T {minimum hv NMOS} 760 1076 0 0 0.2 0.2 {}
T {lv chain sharpens the edge} 1080 1076 0 0 0.2 0.2 {}
T {half the PMOS width} 1400 1076 0 0 0.2 0.2 {}
T {lv output stage, 1.4 ns rise into two
gate loads} 1720 1062 0 0 0.2 0.2 {}
T {half the PMOS width} 2040 1076 0 0 0.2 0.2 {}
T {wire load} 440 1316 0 0 0.2 0.2 {}
T {wire load} 760 1316 0 0 0.2 0.2 {}
T {wire load} 1080 1316 0 0 0.2 0.2 {}
T {wire load} 1400 1316 0 0 0.2 0.2 {}
T {wire load} 1720 1316 0 0 0.2 0.2 {}
T {The comparators have no hysteresis. A regenerative loop at these currents made PSP return NaN at a trip taken in a long time step, and ngspice stopped.} 400 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -700 0 0 {name=MBS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l205 lab=ibias_mirror}
C {lab_pin.sym} 380 -700 0 0 {name=l206 lab=EN}
C {lab_pin.sym} 420 -670 0 1 {name=l207 lab=IBIAS}
C {lab_pin.sym} 420 -700 0 1 {name=l208 lab=GND}
T {bias sink opened while held off, so the detector draws nothing below Rdy} 460 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -700 0 0 {name=MBH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -730 0 1 {name=l209 lab=VS}
C {lab_pin.sym} 700 -700 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 740 -670 0 1 {name=l211 lab=ibias_mirror}
C {lab_pin.sym} 740 -700 0 1 {name=l212 lab=VS}
T {mirrors parked off} 780 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -700 0 0 {name=MBL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l213 lab=IBIAS}
C {lab_pin.sym} 980 -700 0 0 {name=l214 lab=en_b}
C {lab_pin.sym} 1020 -670 0 1 {name=l215 lab=GND}
C {lab_pin.sym} 1020 -700 0 1 {name=l216 lab=GND}
T {IBIAS pin held at ground while held off, so no node floats} 1060 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -700 0 0 {name=MTPO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=l217 lab=tail_p}
C {lab_pin.sym} 1280 -700 0 0 {name=l218 lab=en_b}
C {lab_pin.sym} 1320 -670 0 1 {name=l219 lab=GND}
C {lab_pin.sym} 1320 -700 0 1 {name=l220 lab=GND}
T {held off: tails, sense nodes and bias lines parked at ground} 1360 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -700 0 0 {name=MTNO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l221 lab=tail_n}
C {lab_pin.sym} 1580 -700 0 0 {name=l222 lab=en_b}
C {lab_pin.sym} 1620 -670 0 1 {name=l223 lab=GND}
C {lab_pin.sym} 1620 -700 0 1 {name=l224 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -700 0 0 {name=MSPO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 1 {name=l225 lab=sense_p}
C {lab_pin.sym} 1880 -700 0 0 {name=l226 lab=en_b}
C {lab_pin.sym} 1920 -670 0 1 {name=l227 lab=GND}
C {lab_pin.sym} 1920 -700 0 1 {name=l228 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -700 0 0 {name=MSNO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -730 0 1 {name=l229 lab=sense_n}
C {lab_pin.sym} 2180 -700 0 0 {name=l230 lab=en_b}
C {lab_pin.sym} 2220 -670 0 1 {name=l231 lab=GND}
C {lab_pin.sym} 2220 -700 0 1 {name=l232 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -700 0 0 {name=MUBO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -730 0 1 {name=l233 lab=up_bias}
C {lab_pin.sym} 2480 -700 0 0 {name=l234 lab=en_b}
C {lab_pin.sym} 2520 -670 0 1 {name=l235 lab=GND}
C {lab_pin.sym} 2520 -700 0 1 {name=l236 lab=GND}
T {0.2 pF on each idle node, so an edge takes microseconds and ngspice takes it in several steps; it adds about 1 mV of trip loss} 3260 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -700 0 0 {name=CIP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -730 0 1 {name=l241 lab=idle_p}
C {lab_pin.sym} 3200 -670 0 1 {name=l242 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 3400 -700 0 0 {name=CIN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -730 0 1 {name=l243 lab=idle_n}
C {lab_pin.sym} 3400 -670 0 1 {name=l244 lab=GND}
