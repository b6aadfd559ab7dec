v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=START}
C {ipin.sym} 0 -380 0 0 {name=p2 lab=CODE2}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=CODE1}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=CODE0}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=GND}
C {ipin.sym} 0 -280 0 0 {name=p7 lab=VREF}
C {opin.sym} 0 -260 0 0 {name=p8 lab=PULSE}
C {opin.sym} 0 -240 0 0 {name=p9 lab=DONE}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MI1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l2 lab=START}
C {lab_pin.sym} 420 -370 0 1 {name=l3 lab=startb}
C {lab_pin.sym} 420 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -400 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -430 0 1 {name=l5 lab=startb}
C {lab_pin.sym} 640 -400 0 0 {name=l6 lab=START}
C {lab_pin.sym} 680 -370 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 680 -400 0 1 {name=l8 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -400 0 0 {name=MN1PA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 900 -400 0 0 {name=l10 lab=START}
C {lab_pin.sym} 940 -370 0 1 {name=l11 lab=n1_mid}
C {lab_pin.sym} 940 -400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -400 0 0 {name=MN1PB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l13 lab=n1_mid}
C {lab_pin.sym} 1160 -400 0 0 {name=l14 lab=q}
C {lab_pin.sym} 1200 -370 0 1 {name=l15 lab=arm_set}
C {lab_pin.sym} 1200 -400 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -400 0 0 {name=MN1NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -430 0 1 {name=l17 lab=arm_set}
C {lab_pin.sym} 1420 -400 0 0 {name=l18 lab=START}
C {lab_pin.sym} 1460 -370 0 1 {name=l19 lab=GND}
C {lab_pin.sym} 1460 -400 0 1 {name=l20 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -400 0 0 {name=MN1NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l21 lab=arm_set}
C {lab_pin.sym} 1680 -400 0 0 {name=l22 lab=q}
C {lab_pin.sym} 1720 -370 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 1720 -400 0 1 {name=l24 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -400 0 0 {name=MN2PA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1940 -400 0 0 {name=l26 lab=q}
C {lab_pin.sym} 1980 -370 0 1 {name=l27 lab=n2_mid}
C {lab_pin.sym} 1980 -400 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -400 0 0 {name=MN2PB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -430 0 1 {name=l29 lab=n2_mid}
C {lab_pin.sym} 2200 -400 0 0 {name=l30 lab=armb}
C {lab_pin.sym} 2240 -370 0 1 {name=l31 lab=arm}
C {lab_pin.sym} 2240 -400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -400 0 0 {name=MN2NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -430 0 1 {name=l33 lab=arm}
C {lab_pin.sym} 2460 -400 0 0 {name=l34 lab=q}
C {lab_pin.sym} 2500 -370 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 2500 -400 0 1 {name=l36 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -400 0 0 {name=MN2NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -430 0 1 {name=l37 lab=arm}
C {lab_pin.sym} 2720 -400 0 0 {name=l38 lab=armb}
C {lab_pin.sym} 2760 -370 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 2760 -400 0 1 {name=l40 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 0 {name=MN3PA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 380 -180 0 0 {name=l42 lab=arm_set}
C {lab_pin.sym} 420 -150 0 1 {name=l43 lab=n3_mid}
C {lab_pin.sym} 420 -180 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -180 0 0 {name=MN3PB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -210 0 1 {name=l45 lab=n3_mid}
C {lab_pin.sym} 640 -180 0 0 {name=l46 lab=arm}
C {lab_pin.sym} 680 -150 0 1 {name=l47 lab=armb}
C {lab_pin.sym} 680 -180 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -180 0 0 {name=MN3NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -210 0 1 {name=l49 lab=armb}
C {lab_pin.sym} 900 -180 0 0 {name=l50 lab=arm_set}
C {lab_pin.sym} 940 -150 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 940 -180 0 1 {name=l52 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -180 0 0 {name=MN3NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -210 0 1 {name=l53 lab=armb}
C {lab_pin.sym} 1160 -180 0 0 {name=l54 lab=arm}
C {lab_pin.sym} 1200 -150 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 1200 -180 0 1 {name=l56 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -180 0 0 {name=MN4PA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -210 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1420 -180 0 0 {name=l58 lab=startb}
C {lab_pin.sym} 1460 -150 0 1 {name=l59 lab=n4_mid}
C {lab_pin.sym} 1460 -180 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -180 0 0 {name=MN4PB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l61 lab=n4_mid}
C {lab_pin.sym} 1680 -180 0 0 {name=l62 lab=armb}
C {lab_pin.sym} 1720 -150 0 1 {name=l63 lab=set}
C {lab_pin.sym} 1720 -180 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -180 0 0 {name=MN4NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -210 0 1 {name=l65 lab=set}
C {lab_pin.sym} 1940 -180 0 0 {name=l66 lab=startb}
C {lab_pin.sym} 1980 -150 0 1 {name=l67 lab=GND}
C {lab_pin.sym} 1980 -180 0 1 {name=l68 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -180 0 0 {name=MN4NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -210 0 1 {name=l69 lab=set}
C {lab_pin.sym} 2200 -180 0 0 {name=l70 lab=armb}
C {lab_pin.sym} 2240 -150 0 1 {name=l71 lab=GND}
C {lab_pin.sym} 2240 -180 0 1 {name=l72 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -180 0 0 {name=MN5PA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -210 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2460 -180 0 0 {name=l74 lab=trip}
C {lab_pin.sym} 2500 -150 0 1 {name=l75 lab=n5_mid}
C {lab_pin.sym} 2500 -180 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -180 0 0 {name=MN5PB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -210 0 1 {name=l77 lab=n5_mid}
C {lab_pin.sym} 2720 -180 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 2760 -150 0 1 {name=l79 lab=q}
C {lab_pin.sym} 2760 -180 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MN5NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l81 lab=q}
C {lab_pin.sym} 380 40 0 0 {name=l82 lab=trip}
C {lab_pin.sym} 420 70 0 1 {name=l83 lab=GND}
C {lab_pin.sym} 420 40 0 1 {name=l84 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 40 0 0 {name=MN5NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 10 0 1 {name=l85 lab=q}
C {lab_pin.sym} 640 40 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 680 70 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 680 40 0 1 {name=l88 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 40 0 0 {name=MN6PA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 10 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 900 40 0 0 {name=l90 lab=set}
C {lab_pin.sym} 940 70 0 1 {name=l91 lab=n6_mid}
C {lab_pin.sym} 940 40 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 40 0 0 {name=MN6PB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 10 0 1 {name=l93 lab=n6_mid}
C {lab_pin.sym} 1160 40 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1200 70 0 1 {name=l95 lab=qb}
C {lab_pin.sym} 1200 40 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 40 0 0 {name=MN6NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 10 0 1 {name=l97 lab=qb}
C {lab_pin.sym} 1420 40 0 0 {name=l98 lab=set}
C {lab_pin.sym} 1460 70 0 1 {name=l99 lab=GND}
C {lab_pin.sym} 1460 40 0 1 {name=l100 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 40 0 0 {name=MN6NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 10 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 1680 40 0 0 {name=l102 lab=q}
C {lab_pin.sym} 1720 70 0 1 {name=l103 lab=GND}
C {lab_pin.sym} 1720 40 0 1 {name=l104 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 40 0 0 {name=MI2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 10 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1940 40 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 1980 70 0 1 {name=l107 lab=run}
C {lab_pin.sym} 1980 40 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 40 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 10 0 1 {name=l109 lab=run}
C {lab_pin.sym} 2200 40 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 2240 70 0 1 {name=l111 lab=GND}
C {lab_pin.sym} 2240 40 0 1 {name=l112 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 40 0 0 {name=MI7P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 10 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2460 40 0 0 {name=l114 lab=run}
C {lab_pin.sym} 2500 70 0 1 {name=l115 lab=qn}
C {lab_pin.sym} 2500 40 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 40 0 0 {name=MI7N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 10 0 1 {name=l117 lab=qn}
C {lab_pin.sym} 2720 40 0 0 {name=l118 lab=run}
C {lab_pin.sym} 2760 70 0 1 {name=l119 lab=GND}
C {lab_pin.sym} 2760 40 0 1 {name=l120 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MI3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 380 260 0 0 {name=l122 lab=qn}
C {lab_pin.sym} 420 290 0 1 {name=l123 lab=PULSE}
C {lab_pin.sym} 420 260 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 260 0 0 {name=MI3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 1 {name=l125 lab=PULSE}
C {lab_pin.sym} 640 260 0 0 {name=l126 lab=qn}
C {lab_pin.sym} 680 290 0 1 {name=l127 lab=GND}
C {lab_pin.sym} 680 260 0 1 {name=l128 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 260 0 0 {name=MI4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 230 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 900 260 0 0 {name=l130 lab=PULSE}
C {lab_pin.sym} 940 290 0 1 {name=l131 lab=DONE}
C {lab_pin.sym} 940 260 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 260 0 0 {name=MI4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 230 0 1 {name=l133 lab=DONE}
C {lab_pin.sym} 1160 260 0 0 {name=l134 lab=PULSE}
C {lab_pin.sym} 1200 290 0 1 {name=l135 lab=GND}
C {lab_pin.sym} 1200 260 0 1 {name=l136 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MT1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l137 lab=tail1}
C {lab_pin.sym} 1420 260 0 0 {name=l138 lab=VREF}
C {lab_pin.sym} 1460 290 0 1 {name=l139 lab=en1}
C {lab_pin.sym} 1460 260 0 1 {name=l140 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 260 0 0 {name=ME1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l141 lab=en1}
C {lab_pin.sym} 1680 260 0 0 {name=l142 lab=run}
C {lab_pin.sym} 1720 290 0 1 {name=l143 lab=GND}
C {lab_pin.sym} 1720 260 0 1 {name=l144 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 260 0 0 {name=M1A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 230 0 1 {name=l145 lab=pg}
C {lab_pin.sym} 1940 260 0 0 {name=l146 lab=VREF}
C {lab_pin.sym} 1980 290 0 1 {name=l147 lab=tail1}
C {lab_pin.sym} 1980 260 0 1 {name=l148 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 260 0 0 {name=M1B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 230 0 1 {name=l149 lab=ld1}
C {lab_pin.sym} 2200 260 0 0 {name=l150 lab=rs}
C {lab_pin.sym} 2240 290 0 1 {name=l151 lab=tail1}
C {lab_pin.sym} 2240 260 0 1 {name=l152 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 260 0 0 {name=MP1B l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 230 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 2460 260 0 0 {name=l154 lab=ld1}
C {lab_pin.sym} 2500 290 0 1 {name=l155 lab=ld1}
C {lab_pin.sym} 2500 260 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 260 0 0 {name=MP1A l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 230 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2720 260 0 0 {name=l158 lab=ld1}
C {lab_pin.sym} 2760 290 0 1 {name=l159 lab=pg}
C {lab_pin.sym} 2760 260 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MPG l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l162 lab=run}
C {lab_pin.sym} 420 510 0 1 {name=l163 lab=pg}
C {lab_pin.sym} 420 480 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 480 0 0 {name=MPF l=2u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 640 480 0 0 {name=l166 lab=pg}
C {lab_pin.sym} 680 510 0 1 {name=l167 lab=rs}
C {lab_pin.sym} 680 480 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/rppd.sym} 920 480 0 0 {name=RS1 w=0.5u l=57.7u model=rppd body=GND spiceprefix=X b=19 m=1}
C {lab_pin.sym} 920 450 0 1 {name=l169 lab=rs}
C {lab_pin.sym} 920 510 0 1 {name=l170 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1180 480 0 0 {name=CC1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 450 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1180 510 0 1 {name=l172 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 480 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1420 480 0 0 {name=l174 lab=pg}
C {lab_pin.sym} 1460 510 0 1 {name=l175 lab=vc}
C {lab_pin.sym} 1460 480 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 480 0 0 {name=MRST l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 450 0 1 {name=l177 lab=vc}
C {lab_pin.sym} 1680 480 0 0 {name=l178 lab=qn}
C {lab_pin.sym} 1720 510 0 1 {name=l179 lab=GND}
C {lab_pin.sym} 1720 480 0 1 {name=l180 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1960 480 0 0 {name=CT0 model=cap_cmim w=37.1u l=37.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 450 0 1 {name=l181 lab=vc}
C {lab_pin.sym} 1960 510 0 1 {name=l182 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2220 480 0 0 {name=CT1 model=cap_cmim w=14.55u l=14.55u m=1 spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l183 lab=vc}
C {lab_pin.sym} 2220 510 0 1 {name=l184 lab=bot0}
C {sg13g2_pr/cap_cmim.sym} 2480 480 0 0 {name=CT2 model=cap_cmim w=20.6u l=20.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2480 450 0 1 {name=l185 lab=vc}
C {lab_pin.sym} 2480 510 0 1 {name=l186 lab=bot1}
C {sg13g2_pr/cap_cmim.sym} 2740 480 0 0 {name=CT3 model=cap_cmim w=29.1u l=29.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2740 450 0 1 {name=l187 lab=vc}
C {lab_pin.sym} 2740 510 0 1 {name=l188 lab=bot2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l189 lab=bot0}
C {lab_pin.sym} 380 700 0 0 {name=l190 lab=CODE0}
C {lab_pin.sym} 420 730 0 1 {name=l191 lab=GND}
C {lab_pin.sym} 420 700 0 1 {name=l192 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 700 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 670 0 1 {name=l193 lab=bot1}
C {lab_pin.sym} 640 700 0 0 {name=l194 lab=CODE1}
C {lab_pin.sym} 680 730 0 1 {name=l195 lab=GND}
C {lab_pin.sym} 680 700 0 1 {name=l196 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 670 0 1 {name=l197 lab=bot2}
C {lab_pin.sym} 900 700 0 0 {name=l198 lab=CODE2}
C {lab_pin.sym} 940 730 0 1 {name=l199 lab=GND}
C {lab_pin.sym} 940 700 0 1 {name=l200 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 700 0 0 {name=MT2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 670 0 1 {name=l201 lab=tail2}
C {lab_pin.sym} 1160 700 0 0 {name=l202 lab=VREF}
C {lab_pin.sym} 1200 730 0 1 {name=l203 lab=en2}
C {lab_pin.sym} 1200 700 0 1 {name=l204 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 700 0 0 {name=ME2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l205 lab=en2}
C {lab_pin.sym} 1420 700 0 0 {name=l206 lab=run}
C {lab_pin.sym} 1460 730 0 1 {name=l207 lab=GND}
C {lab_pin.sym} 1460 700 0 1 {name=l208 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=M2A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l209 lab=o2}
C {lab_pin.sym} 1680 700 0 0 {name=l210 lab=vc}
C {lab_pin.sym} 1720 730 0 1 {name=l211 lab=tail2}
C {lab_pin.sym} 1720 700 0 1 {name=l212 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 700 0 0 {name=M2B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 670 0 1 {name=l213 lab=ld2}
C {lab_pin.sym} 1940 700 0 0 {name=l214 lab=VREF}
C {lab_pin.sym} 1980 730 0 1 {name=l215 lab=tail2}
C {lab_pin.sym} 1980 700 0 1 {name=l216 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 700 0 0 {name=MP2B l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 670 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 2200 700 0 0 {name=l218 lab=ld2}
C {lab_pin.sym} 2240 730 0 1 {name=l219 lab=ld2}
C {lab_pin.sym} 2240 700 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 700 0 0 {name=MP2A l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 670 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 2460 700 0 0 {name=l222 lab=ld2}
C {lab_pin.sym} 2500 730 0 1 {name=l223 lab=o2}
C {lab_pin.sym} 2500 700 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 700 0 0 {name=MPO2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 670 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2720 700 0 0 {name=l226 lab=run}
C {lab_pin.sym} 2760 730 0 1 {name=l227 lab=o2}
C {lab_pin.sym} 2760 700 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 920 0 0 {name=MPS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 380 920 0 0 {name=l230 lab=o2}
C {lab_pin.sym} 420 950 0 1 {name=l231 lab=o3}
C {lab_pin.sym} 420 920 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 920 0 0 {name=MNS l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 890 0 1 {name=l233 lab=o3}
C {lab_pin.sym} 640 920 0 0 {name=l234 lab=VREF}
C {lab_pin.sym} 680 950 0 1 {name=l235 lab=en3}
C {lab_pin.sym} 680 920 0 1 {name=l236 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 920 0 0 {name=ME3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 890 0 1 {name=l237 lab=en3}
C {lab_pin.sym} 900 920 0 0 {name=l238 lab=run}
C {lab_pin.sym} 940 950 0 1 {name=l239 lab=GND}
C {lab_pin.sym} 940 920 0 1 {name=l240 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 920 0 0 {name=MNO3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 890 0 1 {name=l241 lab=o3}
C {lab_pin.sym} 1160 920 0 0 {name=l242 lab=qn}
C {lab_pin.sym} 1200 950 0 1 {name=l243 lab=GND}
C {lab_pin.sym} 1200 920 0 1 {name=l244 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 920 0 0 {name=MI5P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 890 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 1420 920 0 0 {name=l246 lab=o3}
C {lab_pin.sym} 1460 950 0 1 {name=l247 lab=o3b}
C {lab_pin.sym} 1460 920 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 920 0 0 {name=MI5N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 890 0 1 {name=l249 lab=o3b}
C {lab_pin.sym} 1680 920 0 0 {name=l250 lab=o3}
C {lab_pin.sym} 1720 950 0 1 {name=l251 lab=GND}
C {lab_pin.sym} 1720 920 0 1 {name=l252 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 920 0 0 {name=MI6P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 890 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 1940 920 0 0 {name=l254 lab=o3b}
C {lab_pin.sym} 1980 950 0 1 {name=l255 lab=trip}
C {lab_pin.sym} 1980 920 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 920 0 0 {name=MI6N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 890 0 1 {name=l257 lab=trip}
C {lab_pin.sym} 2200 920 0 0 {name=l258 lab=o3b}
C {lab_pin.sym} 2240 950 0 1 {name=l259 lab=GND}
C {lab_pin.sym} 2240 920 0 1 {name=l260 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2480 920 0 0 {name=CVR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2480 890 0 1 {name=l261 lab=VREF}
C {lab_pin.sym} 2480 950 0 1 {name=l262 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2740 920 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2740 890 0 1 {name=l263 lab=vc}
C {lab_pin.sym} 2740 950 0 1 {name=l264 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 400 1140 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1110 0 1 {name=l265 lab=VREF}
C {lab_pin.sym} 400 1170 0 1 {name=l266 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 660 1140 0 0 {name=CWL0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 1110 0 1 {name=l267 lab=o2}
C {lab_pin.sym} 660 1170 0 1 {name=l268 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 920 1140 0 0 {name=CWL1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 1110 0 1 {name=l269 lab=o3}
C {lab_pin.sym} 920 1170 0 1 {name=l270 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1180 1140 0 0 {name=CWL2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 1110 0 1 {name=l271 lab=o3b}
C {lab_pin.sym} 1180 1170 0 1 {name=l272 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1440 1140 0 0 {name=CWL3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 1110 0 1 {name=l273 lab=trip}
C {lab_pin.sym} 1440 1170 0 1 {name=l274 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1700 1140 0 0 {name=CWL4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 1110 0 1 {name=l275 lab=q}
C {lab_pin.sym} 1700 1170 0 1 {name=l276 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1960 1140 0 0 {name=CWL5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1960 1110 0 1 {name=l277 lab=qb}
C {lab_pin.sym} 1960 1170 0 1 {name=l278 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2220 1140 0 0 {name=CWL6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2220 1110 0 1 {name=l279 lab=run}
C {lab_pin.sym} 2220 1170 0 1 {name=l280 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2480 1140 0 0 {name=CWL7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2480 1110 0 1 {name=l281 lab=qn}
C {lab_pin.sym} 2480 1170 0 1 {name=l282 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2740 1140 0 0 {name=CWL8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2740 1110 0 1 {name=l283 lab=pg}
C {lab_pin.sym} 2740 1170 0 1 {name=l284 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 400 1360 0 0 {name=CWL9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1330 0 1 {name=l285 lab=tail1}
C {lab_pin.sym} 400 1390 0 1 {name=l286 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 660 1360 0 0 {name=CWL10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 1330 0 1 {name=l287 lab=tail2}
C {lab_pin.sym} 660 1390 0 1 {name=l288 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 920 1360 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l289 lab=PULSE}
C {lab_pin.sym} 920 1390 0 1 {name=l290 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1180 1360 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1180 1330 0 1 {name=l291 lab=rs}
C {lab_pin.sym} 1180 1390 0 1 {name=l292 lab=GND}
T {hv logic, leaks little at 70 C} 440 -460 0 0 0.2 0.2 {}
T {arm once START is low and no pulse runs} 960 -460 0 0 0.2 0.2 {}
T {hv, minimum useful size} 2000 -460 0 0 0.2 0.2 {}
T {hv, minimum useful size} 440 -240 0 0 0.2 0.2 {}
T {set on START while armed} 1480 -240 0 0 0.2 0.2 {}
T {pulse latch, reset by trip} 2520 -240 0 0 0.2 0.2 {}
T {pulse latch} 960 -20 0 0 0.2 0.2 {}
T {enables follow qb, after the latch has resolved} 2000 -20 0 0 0.2 0.2 {}
T {hv, minimum useful size} 2520 -20 0 0 0.2 0.2 {}
T {lv, sharp edge into the logic and the switch} 440 200 0 0 0.2 0.2 {}
T {lv, sharp DONE edge} 960 200 0 0 0.2 0.2 {}
T {tail, off between pulses} 1480 200 0 0 0.2 0.2 {}
T {hv switch, blocks the tail between pulses} 1740 200 0 0 0.2 0.2 {}
T {pair, 2/1 for low offset at 1 uA} 2000 200 0 0 0.2 0.2 {}
T {matched to M1A} 2260 200 0 0 0.2 0.2 {}
T {mirror load} 2520 200 0 0 0.2 0.2 {}
T {matched to MP1B} 2780 200 0 0 0.2 0.2 {}
T {holds MPF off between pulses} 440 420 0 0 0.2 0.2 {}
T {10 units, 1 uA into R} 700 420 0 0 0.2 0.2 {}
T {600k, sets the ramp current with VREF} 960 420 0 0 0.2 0.2 {}
T {dominant pole of the forcing loop} 1220 420 0 0 0.2 0.2 {}
T {1 unit, 100 nA ramp} 1480 420 0 0 0.2 0.2 {}
T {empties the timing node between pulses} 1740 420 0 0 0.2 0.2 {}
T {0.65 of nominal} 2000 420 0 0 0.2 0.2 {}
T {0.1 of nominal} 2260 420 0 0 0.2 0.2 {}
T {0.2 of nominal} 2520 420 0 0 0.2 0.2 {}
T {0.4 of nominal} 2780 420 0 0 0.2 0.2 {}
T {code switch, under 1 kOhm on} 440 640 0 0 0.2 0.2 {}
T {code switch} 700 640 0 0 0.2 0.2 {}
T {code switch} 960 640 0 0 0.2 0.2 {}
T {comparator tail on VREF, about 1 uA} 1220 640 0 0 0.2 0.2 {}
T {hv switch, blocks the tail between pulses} 1480 640 0 0 0.2 0.2 {}
T {comparator pair} 1740 640 0 0 0.2 0.2 {}
T {matched to M2A} 2000 640 0 0 0.2 0.2 {}
T {mirror load} 2260 640 0 0 0.2 0.2 {}
T {matched to MP2B} 2520 640 0 0 0.2 0.2 {}
T {parks the comparator output high} 2780 640 0 0 0.2 0.2 {}
T {second stage} 440 860 0 0 0.2 0.2 {}
T {second stage load} 700 860 0 0 0.2 0.2 {}
T {hv switch} 960 860 0 0 0.2 0.2 {}
T {parks trip low} 1220 860 0 0 0.2 0.2 {}
T {squares the comparator edge} 1480 860 0 0 0.2 0.2 {}
T {trip to the latch} 2000 860 0 0 0.2 0.2 {}
T {holds VREF against tail switching kickback} 2520 860 0 0 0.2 0.2 {}
T {wire load} 2780 860 0 0 0.2 0.2 {}
T {wire load} 440 1080 0 0 0.2 0.2 {}
T {wire load} 700 1080 0 0 0.2 0.2 {}
T {wire load} 960 1300 0 0 0.2 0.2 {}
T {wire load} 1220 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MZ1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=lz1 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=lz2 lab=run}
C {lab_pin.sym} 420 1530 0 1 {name=lz3 lab=en1}
C {lab_pin.sym} 420 1500 0 1 {name=lz4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1500 0 0 {name=MZ2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1470 0 1 {name=lz5 lab=VDD}
C {lab_pin.sym} 640 1500 0 0 {name=lz6 lab=run}
C {lab_pin.sym} 680 1530 0 1 {name=lz7 lab=en2}
C {lab_pin.sym} 680 1500 0 1 {name=lz8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1500 0 0 {name=MZ3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1470 0 1 {name=lz9 lab=en3}
C {lab_pin.sym} 900 1500 0 0 {name=lz10 lab=qn}
C {lab_pin.sym} 940 1530 0 1 {name=lz11 lab=GND}
C {lab_pin.sym} 940 1500 0 1 {name=lz12 lab=GND}
T {idle clamps: while no pulse runs the stopped comparators' tails sit on a rail, so no node floats and no current flows} 400 1400 0 0 0.2 0.2 {}
