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
C {ipin.sym} 0 -260 0 0 {name=p8 lab=RDY}
C {ipin.sym} 0 -240 0 0 {name=p9 lab=MODE2}
C {opin.sym} 0 -220 0 0 {name=p10 lab=PULSE}
C {opin.sym} 0 -200 0 0 {name=p11 lab=DONE}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -400 0 0 {name=MR1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 900 -400 0 0 {name=l10 lab=RDY}
C {lab_pin.sym} 940 -370 0 1 {name=l11 lab=reset}
C {lab_pin.sym} 940 -400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -400 0 0 {name=MR2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1160 -400 0 0 {name=l14 lab=o3b}
C {lab_pin.sym} 1200 -370 0 1 {name=l15 lab=reset}
C {lab_pin.sym} 1200 -400 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -400 0 0 {name=MR1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -430 0 1 {name=l17 lab=reset}
C {lab_pin.sym} 1420 -400 0 0 {name=l18 lab=RDY}
C {lab_pin.sym} 1460 -370 0 1 {name=l19 lab=reset_mid}
C {lab_pin.sym} 1460 -400 0 1 {name=l20 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -400 0 0 {name=MR2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l21 lab=reset_mid}
C {lab_pin.sym} 1680 -400 0 0 {name=l22 lab=o3b}
C {lab_pin.sym} 1720 -370 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 1720 -400 0 1 {name=l24 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -400 0 0 {name=MS1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1940 -400 0 0 {name=l26 lab=startb}
C {lab_pin.sym} 1980 -370 0 1 {name=l27 lab=set_mid1}
C {lab_pin.sym} 1980 -400 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -400 0 0 {name=MS2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -430 0 1 {name=l29 lab=set_mid1}
C {lab_pin.sym} 2200 -400 0 0 {name=l30 lab=reset}
C {lab_pin.sym} 2240 -370 0 1 {name=l31 lab=set_mid2}
C {lab_pin.sym} 2240 -400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -400 0 0 {name=MS3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -430 0 1 {name=l33 lab=set_mid2}
C {lab_pin.sym} 2460 -400 0 0 {name=l34 lab=wait}
C {lab_pin.sym} 2500 -370 0 1 {name=l35 lab=set}
C {lab_pin.sym} 2500 -400 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -400 0 0 {name=MS1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -430 0 1 {name=l37 lab=set}
C {lab_pin.sym} 2720 -400 0 0 {name=l38 lab=startb}
C {lab_pin.sym} 2760 -370 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 2760 -400 0 1 {name=l40 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -400 0 0 {name=MS2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l41 lab=set}
C {lab_pin.sym} 2980 -400 0 0 {name=l42 lab=reset}
C {lab_pin.sym} 3020 -370 0 1 {name=l43 lab=GND}
C {lab_pin.sym} 3020 -400 0 1 {name=l44 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -180 0 0 {name=MS3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l45 lab=set}
C {lab_pin.sym} 380 -180 0 0 {name=l46 lab=wait}
C {lab_pin.sym} 420 -150 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 420 -180 0 1 {name=l48 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -180 0 0 {name=MQ1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -210 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 640 -180 0 0 {name=l50 lab=reset}
C {lab_pin.sym} 680 -150 0 1 {name=l51 lab=q_mid}
C {lab_pin.sym} 680 -180 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -180 0 0 {name=MQ2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -210 0 1 {name=l53 lab=q_mid}
C {lab_pin.sym} 900 -180 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 940 -150 0 1 {name=l55 lab=q}
C {lab_pin.sym} 940 -180 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -180 0 0 {name=MQ1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -210 0 1 {name=l57 lab=q}
C {lab_pin.sym} 1160 -180 0 0 {name=l58 lab=reset}
C {lab_pin.sym} 1200 -150 0 1 {name=l59 lab=GND}
C {lab_pin.sym} 1200 -180 0 1 {name=l60 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -180 0 0 {name=MQ2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -210 0 1 {name=l61 lab=q}
C {lab_pin.sym} 1420 -180 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1460 -150 0 1 {name=l63 lab=GND}
C {lab_pin.sym} 1460 -180 0 1 {name=l64 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -180 0 0 {name=MB1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1680 -180 0 0 {name=l66 lab=set}
C {lab_pin.sym} 1720 -150 0 1 {name=l67 lab=qb_mid}
C {lab_pin.sym} 1720 -180 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -180 0 0 {name=MB2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -210 0 1 {name=l69 lab=qb_mid}
C {lab_pin.sym} 1940 -180 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1980 -150 0 1 {name=l71 lab=qb}
C {lab_pin.sym} 1980 -180 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -180 0 0 {name=MB1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -210 0 1 {name=l73 lab=qb}
C {lab_pin.sym} 2200 -180 0 0 {name=l74 lab=set}
C {lab_pin.sym} 2240 -150 0 1 {name=l75 lab=GND}
C {lab_pin.sym} 2240 -180 0 1 {name=l76 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -180 0 0 {name=MB2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -210 0 1 {name=l77 lab=qb}
C {lab_pin.sym} 2460 -180 0 0 {name=l78 lab=q}
C {lab_pin.sym} 2500 -150 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 2500 -180 0 1 {name=l80 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -180 0 0 {name=MI2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -210 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2720 -180 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 2760 -150 0 1 {name=l83 lab=run}
C {lab_pin.sym} 2760 -180 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -180 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -210 0 1 {name=l85 lab=run}
C {lab_pin.sym} 2980 -180 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 3020 -150 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 3020 -180 0 1 {name=l88 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 40 0 0 {name=MI7P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 380 40 0 0 {name=l90 lab=run}
C {lab_pin.sym} 420 70 0 1 {name=l91 lab=qn}
C {lab_pin.sym} 420 40 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 40 0 0 {name=MI7N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 10 0 1 {name=l93 lab=qn}
C {lab_pin.sym} 640 40 0 0 {name=l94 lab=run}
C {lab_pin.sym} 680 70 0 1 {name=l95 lab=GND}
C {lab_pin.sym} 680 40 0 1 {name=l96 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 40 0 0 {name=MH1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 10 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 900 40 0 0 {name=l98 lab=qn}
C {lab_pin.sym} 940 70 0 1 {name=l99 lab=hold}
C {lab_pin.sym} 940 40 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 40 0 0 {name=MH1N l=30u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 10 0 1 {name=l101 lab=hold}
C {lab_pin.sym} 1160 40 0 0 {name=l102 lab=qn}
C {lab_pin.sym} 1200 70 0 1 {name=l103 lab=GND}
C {lab_pin.sym} 1200 40 0 1 {name=l104 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1440 40 0 0 {name=CH model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 10 0 1 {name=l105 lab=hold}
C {lab_pin.sym} 1440 70 0 1 {name=l106 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 40 0 0 {name=MH2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 10 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1680 40 0 0 {name=l108 lab=hold}
C {lab_pin.sym} 1720 70 0 1 {name=l109 lab=holdb}
C {lab_pin.sym} 1720 40 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 40 0 0 {name=MH2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 10 0 1 {name=l111 lab=holdb}
C {lab_pin.sym} 1940 40 0 0 {name=l112 lab=hold}
C {lab_pin.sym} 1980 70 0 1 {name=l113 lab=GND}
C {lab_pin.sym} 1980 40 0 1 {name=l114 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 40 0 0 {name=MH3P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 10 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2200 40 0 0 {name=l116 lab=holdb}
C {lab_pin.sym} 2240 70 0 1 {name=l117 lab=wait}
C {lab_pin.sym} 2240 40 0 1 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 40 0 0 {name=MH3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 10 0 1 {name=l119 lab=wait}
C {lab_pin.sym} 2460 40 0 0 {name=l120 lab=holdb}
C {lab_pin.sym} 2500 70 0 1 {name=l121 lab=GND}
C {lab_pin.sym} 2500 40 0 1 {name=l122 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 40 0 0 {name=MP1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 10 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2720 40 0 0 {name=l124 lab=run}
C {lab_pin.sym} 2760 70 0 1 {name=l125 lab=pulseb}
C {lab_pin.sym} 2760 40 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 40 0 0 {name=MP2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 10 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2980 40 0 0 {name=l128 lab=MODE2}
C {lab_pin.sym} 3020 70 0 1 {name=l129 lab=pulseb}
C {lab_pin.sym} 3020 40 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MP1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l131 lab=pulseb}
C {lab_pin.sym} 380 260 0 0 {name=l132 lab=run}
C {lab_pin.sym} 420 290 0 1 {name=l133 lab=pulse_mid}
C {lab_pin.sym} 420 260 0 1 {name=l134 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 260 0 0 {name=MP2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 1 {name=l135 lab=pulse_mid}
C {lab_pin.sym} 640 260 0 0 {name=l136 lab=MODE2}
C {lab_pin.sym} 680 290 0 1 {name=l137 lab=GND}
C {lab_pin.sym} 680 260 0 1 {name=l138 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 260 0 0 {name=MI3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 230 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 900 260 0 0 {name=l140 lab=pulseb}
C {lab_pin.sym} 940 290 0 1 {name=l141 lab=PULSE}
C {lab_pin.sym} 940 260 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 260 0 0 {name=MI3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 230 0 1 {name=l143 lab=PULSE}
C {lab_pin.sym} 1160 260 0 0 {name=l144 lab=pulseb}
C {lab_pin.sym} 1200 290 0 1 {name=l145 lab=GND}
C {lab_pin.sym} 1200 260 0 1 {name=l146 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MI4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1420 260 0 0 {name=l148 lab=PULSE}
C {lab_pin.sym} 1460 290 0 1 {name=l149 lab=DONE}
C {lab_pin.sym} 1460 260 0 1 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=MI4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l151 lab=DONE}
C {lab_pin.sym} 1680 260 0 0 {name=l152 lab=PULSE}
C {lab_pin.sym} 1720 290 0 1 {name=l153 lab=GND}
C {lab_pin.sym} 1720 260 0 1 {name=l154 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 260 0 0 {name=MT1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 230 0 1 {name=l155 lab=tail1}
C {lab_pin.sym} 1940 260 0 0 {name=l156 lab=VREF}
C {lab_pin.sym} 1980 290 0 1 {name=l157 lab=en1}
C {lab_pin.sym} 1980 260 0 1 {name=l158 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 260 0 0 {name=ME1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 230 0 1 {name=l159 lab=en1}
C {lab_pin.sym} 2200 260 0 0 {name=l160 lab=run}
C {lab_pin.sym} 2240 290 0 1 {name=l161 lab=GND}
C {lab_pin.sym} 2240 260 0 1 {name=l162 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 260 0 0 {name=M1A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 230 0 1 {name=l163 lab=pg}
C {lab_pin.sym} 2460 260 0 0 {name=l164 lab=VREF}
C {lab_pin.sym} 2500 290 0 1 {name=l165 lab=tail1}
C {lab_pin.sym} 2500 260 0 1 {name=l166 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 260 0 0 {name=M1B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 230 0 1 {name=l167 lab=ld1}
C {lab_pin.sym} 2720 260 0 0 {name=l168 lab=fb}
C {lab_pin.sym} 2760 290 0 1 {name=l169 lab=tail1}
C {lab_pin.sym} 2760 260 0 1 {name=l170 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 260 0 0 {name=MP1B l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 2980 260 0 0 {name=l172 lab=ld1}
C {lab_pin.sym} 3020 290 0 1 {name=l173 lab=ld1}
C {lab_pin.sym} 3020 260 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MP1A l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l176 lab=ld1}
C {lab_pin.sym} 420 510 0 1 {name=l177 lab=pg}
C {lab_pin.sym} 420 480 0 1 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 480 0 0 {name=MPG l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 640 480 0 0 {name=l180 lab=run}
C {lab_pin.sym} 680 510 0 1 {name=l181 lab=pg}
C {lab_pin.sym} 680 480 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 480 0 0 {name=MPF l=2u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 450 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 900 480 0 0 {name=l184 lab=pg}
C {lab_pin.sym} 940 510 0 1 {name=l185 lab=rs}
C {lab_pin.sym} 940 480 0 1 {name=l186 lab=VDD}
C {sg13g2_pr/rppd.sym} 1180 480 0 0 {name=RS1 w=0.5u l=57.7u model=rppd body=GND spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1180 450 0 1 {name=l187 lab=rs}
C {lab_pin.sym} 1180 510 0 1 {name=l188 lab=GND}
C {sg13g2_pr/rppd.sym} 1440 480 0 0 {name=RF w=0.5u l=3.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 450 0 1 {name=l189 lab=rs}
C {lab_pin.sym} 1440 510 0 1 {name=l190 lab=fb}
C {sg13g2_pr/cap_cmim.sym} 1700 480 0 0 {name=CC1 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1700 510 0 1 {name=l192 lab=comp}
C {sg13g2_pr/rppd.sym} 1960 480 0 0 {name=RZ w=0.5u l=19u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 450 0 1 {name=l193 lab=comp}
C {lab_pin.sym} 1960 510 0 1 {name=l194 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 480 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 450 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 2200 480 0 0 {name=l196 lab=pg}
C {lab_pin.sym} 2240 510 0 1 {name=l197 lab=vc}
C {lab_pin.sym} 2240 480 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 480 0 0 {name=MRST l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 450 0 1 {name=l199 lab=vc}
C {lab_pin.sym} 2460 480 0 0 {name=l200 lab=qn}
C {lab_pin.sym} 2500 510 0 1 {name=l201 lab=GND}
C {lab_pin.sym} 2500 480 0 1 {name=l202 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2740 480 0 0 {name=CT0 model=cap_cmim w=37.45u l=37.45u m=1 spiceprefix=X}
C {lab_pin.sym} 2740 450 0 1 {name=l203 lab=vc}
C {lab_pin.sym} 2740 510 0 1 {name=l204 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 3000 480 0 0 {name=CT1 model=cap_cmim w=15.05u l=15.05u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 450 0 1 {name=l205 lab=vc}
C {lab_pin.sym} 3000 510 0 1 {name=l206 lab=bot0}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=CT2 model=cap_cmim w=21.3u l=21.3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 1 {name=l207 lab=vc}
C {lab_pin.sym} 400 730 0 1 {name=l208 lab=bot1}
C {sg13g2_pr/cap_cmim.sym} 660 700 0 0 {name=CT3 model=cap_cmim w=30.1u l=30.1u m=1 spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l209 lab=vc}
C {lab_pin.sym} 660 730 0 1 {name=l210 lab=bot2}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 670 0 1 {name=l211 lab=bot0}
C {lab_pin.sym} 900 700 0 0 {name=l212 lab=CODE0}
C {lab_pin.sym} 940 730 0 1 {name=l213 lab=GND}
C {lab_pin.sym} 940 700 0 1 {name=l214 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 700 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 670 0 1 {name=l215 lab=bot1}
C {lab_pin.sym} 1160 700 0 0 {name=l216 lab=CODE1}
C {lab_pin.sym} 1200 730 0 1 {name=l217 lab=GND}
C {lab_pin.sym} 1200 700 0 1 {name=l218 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 700 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l219 lab=bot2}
C {lab_pin.sym} 1420 700 0 0 {name=l220 lab=CODE2}
C {lab_pin.sym} 1460 730 0 1 {name=l221 lab=GND}
C {lab_pin.sym} 1460 700 0 1 {name=l222 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 700 0 0 {name=MB0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l223 lab=bot0}
C {lab_pin.sym} 1680 700 0 0 {name=l224 lab=code0b}
C {lab_pin.sym} 1720 730 0 1 {name=l225 lab=vc}
C {lab_pin.sym} 1720 700 0 1 {name=l226 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 700 0 0 {name=MB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 670 0 1 {name=l227 lab=bot1}
C {lab_pin.sym} 1940 700 0 0 {name=l228 lab=code1b}
C {lab_pin.sym} 1980 730 0 1 {name=l229 lab=vc}
C {lab_pin.sym} 1980 700 0 1 {name=l230 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 700 0 0 {name=MB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 670 0 1 {name=l231 lab=bot2}
C {lab_pin.sym} 2200 700 0 0 {name=l232 lab=code2b}
C {lab_pin.sym} 2240 730 0 1 {name=l233 lab=vc}
C {lab_pin.sym} 2240 700 0 1 {name=l234 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 700 0 0 {name=MC0P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 670 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 2460 700 0 0 {name=l236 lab=CODE0}
C {lab_pin.sym} 2500 730 0 1 {name=l237 lab=code0b}
C {lab_pin.sym} 2500 700 0 1 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 700 0 0 {name=MC0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 670 0 1 {name=l239 lab=code0b}
C {lab_pin.sym} 2720 700 0 0 {name=l240 lab=CODE0}
C {lab_pin.sym} 2760 730 0 1 {name=l241 lab=GND}
C {lab_pin.sym} 2760 700 0 1 {name=l242 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 700 0 0 {name=MC1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 2980 700 0 0 {name=l244 lab=CODE1}
C {lab_pin.sym} 3020 730 0 1 {name=l245 lab=code1b}
C {lab_pin.sym} 3020 700 0 1 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 920 0 0 {name=MC1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l247 lab=code1b}
C {lab_pin.sym} 380 920 0 0 {name=l248 lab=CODE1}
C {lab_pin.sym} 420 950 0 1 {name=l249 lab=GND}
C {lab_pin.sym} 420 920 0 1 {name=l250 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 920 0 0 {name=MC2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 890 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 640 920 0 0 {name=l252 lab=CODE2}
C {lab_pin.sym} 680 950 0 1 {name=l253 lab=code2b}
C {lab_pin.sym} 680 920 0 1 {name=l254 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 920 0 0 {name=MC2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 890 0 1 {name=l255 lab=code2b}
C {lab_pin.sym} 900 920 0 0 {name=l256 lab=CODE2}
C {lab_pin.sym} 940 950 0 1 {name=l257 lab=GND}
C {lab_pin.sym} 940 920 0 1 {name=l258 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 920 0 0 {name=MT2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 890 0 1 {name=l259 lab=tail2}
C {lab_pin.sym} 1160 920 0 0 {name=l260 lab=VREF}
C {lab_pin.sym} 1200 950 0 1 {name=l261 lab=en2}
C {lab_pin.sym} 1200 920 0 1 {name=l262 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 920 0 0 {name=ME2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 890 0 1 {name=l263 lab=en2}
C {lab_pin.sym} 1420 920 0 0 {name=l264 lab=run}
C {lab_pin.sym} 1460 950 0 1 {name=l265 lab=GND}
C {lab_pin.sym} 1460 920 0 1 {name=l266 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 920 0 0 {name=M2A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 890 0 1 {name=l267 lab=o2}
C {lab_pin.sym} 1680 920 0 0 {name=l268 lab=vc}
C {lab_pin.sym} 1720 950 0 1 {name=l269 lab=tail2}
C {lab_pin.sym} 1720 920 0 1 {name=l270 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 920 0 0 {name=M2B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 890 0 1 {name=l271 lab=ld2}
C {lab_pin.sym} 1940 920 0 0 {name=l272 lab=VREF}
C {lab_pin.sym} 1980 950 0 1 {name=l273 lab=tail2}
C {lab_pin.sym} 1980 920 0 1 {name=l274 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 920 0 0 {name=MP2B l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 890 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 2200 920 0 0 {name=l276 lab=ld2}
C {lab_pin.sym} 2240 950 0 1 {name=l277 lab=ld2}
C {lab_pin.sym} 2240 920 0 1 {name=l278 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 920 0 0 {name=MP2A l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 890 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 2460 920 0 0 {name=l280 lab=ld2}
C {lab_pin.sym} 2500 950 0 1 {name=l281 lab=o2}
C {lab_pin.sym} 2500 920 0 1 {name=l282 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 920 0 0 {name=MPO2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 890 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 2720 920 0 0 {name=l284 lab=run}
C {lab_pin.sym} 2760 950 0 1 {name=l285 lab=o2}
C {lab_pin.sym} 2760 920 0 1 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 920 0 0 {name=MPS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 890 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 2980 920 0 0 {name=l288 lab=o2}
C {lab_pin.sym} 3020 950 0 1 {name=l289 lab=o3}
C {lab_pin.sym} 3020 920 0 1 {name=l290 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=MNS l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1110 0 1 {name=l291 lab=o3}
C {lab_pin.sym} 380 1140 0 0 {name=l292 lab=VREF}
C {lab_pin.sym} 420 1170 0 1 {name=l293 lab=en3}
C {lab_pin.sym} 420 1140 0 1 {name=l294 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1140 0 0 {name=ME3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1110 0 1 {name=l295 lab=en3}
C {lab_pin.sym} 640 1140 0 0 {name=l296 lab=run}
C {lab_pin.sym} 680 1170 0 1 {name=l297 lab=GND}
C {lab_pin.sym} 680 1140 0 1 {name=l298 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1140 0 0 {name=MNO3 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1110 0 1 {name=l299 lab=o3}
C {lab_pin.sym} 900 1140 0 0 {name=l300 lab=qn}
C {lab_pin.sym} 940 1170 0 1 {name=l301 lab=GND}
C {lab_pin.sym} 940 1140 0 1 {name=l302 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 1140 0 0 {name=MI5P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1110 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 1160 1140 0 0 {name=l304 lab=o3}
C {lab_pin.sym} 1200 1170 0 1 {name=l305 lab=o3b}
C {lab_pin.sym} 1200 1140 0 1 {name=l306 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1140 0 0 {name=MI5N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1110 0 1 {name=l307 lab=o3b}
C {lab_pin.sym} 1420 1140 0 0 {name=l308 lab=o3}
C {lab_pin.sym} 1460 1170 0 1 {name=l309 lab=GND}
C {lab_pin.sym} 1460 1140 0 1 {name=l310 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1700 1140 0 0 {name=CVR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1110 0 1 {name=l311 lab=VREF}
C {lab_pin.sym} 1700 1170 0 1 {name=l312 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1140 0 0 {name=MZ1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1110 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 1940 1140 0 0 {name=l314 lab=run}
C {lab_pin.sym} 1980 1170 0 1 {name=l315 lab=en1}
C {lab_pin.sym} 1980 1140 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1140 0 0 {name=MZ2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 1110 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 2200 1140 0 0 {name=l318 lab=run}
C {lab_pin.sym} 2240 1170 0 1 {name=l319 lab=en2}
C {lab_pin.sym} 2240 1140 0 1 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1140 0 0 {name=MZ3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1110 0 1 {name=l321 lab=en3}
C {lab_pin.sym} 2460 1140 0 0 {name=l322 lab=qn}
C {lab_pin.sym} 2500 1170 0 1 {name=l323 lab=GND}
C {lab_pin.sym} 2500 1140 0 1 {name=l324 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2740 1140 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2740 1110 0 1 {name=l325 lab=vc}
C {lab_pin.sym} 2740 1170 0 1 {name=l326 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 3000 1140 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 1110 0 1 {name=l327 lab=VREF}
C {lab_pin.sym} 3000 1170 0 1 {name=l328 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 400 1360 0 0 {name=CWL0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1330 0 1 {name=l329 lab=o2}
C {lab_pin.sym} 400 1390 0 1 {name=l330 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 660 1360 0 0 {name=CWL1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 1330 0 1 {name=l331 lab=o3}
C {lab_pin.sym} 660 1390 0 1 {name=l332 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 920 1360 0 0 {name=CWL2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l333 lab=o3b}
C {lab_pin.sym} 920 1390 0 1 {name=l334 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1180 1360 0 0 {name=CWL3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 1330 0 1 {name=l335 lab=reset}
C {lab_pin.sym} 1180 1390 0 1 {name=l336 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1440 1360 0 0 {name=CWL4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 1330 0 1 {name=l337 lab=q}
C {lab_pin.sym} 1440 1390 0 1 {name=l338 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1700 1360 0 0 {name=CWL5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 1 {name=l339 lab=qb}
C {lab_pin.sym} 1700 1390 0 1 {name=l340 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1960 1360 0 0 {name=CWL6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1960 1330 0 1 {name=l341 lab=run}
C {lab_pin.sym} 1960 1390 0 1 {name=l342 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2220 1360 0 0 {name=CWL7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2220 1330 0 1 {name=l343 lab=qn}
C {lab_pin.sym} 2220 1390 0 1 {name=l344 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2480 1360 0 0 {name=CWL8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2480 1330 0 1 {name=l345 lab=pg}
C {lab_pin.sym} 2480 1390 0 1 {name=l346 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2740 1360 0 0 {name=CWL9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2740 1330 0 1 {name=l347 lab=tail1}
C {lab_pin.sym} 2740 1390 0 1 {name=l348 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 3000 1360 0 0 {name=CWL10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 1330 0 1 {name=l349 lab=tail2}
C {lab_pin.sym} 3000 1390 0 1 {name=l350 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 400 1580 0 0 {name=CWL11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1550 0 1 {name=l351 lab=set}
C {lab_pin.sym} 400 1610 0 1 {name=l352 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 660 1580 0 0 {name=CWL12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 1550 0 1 {name=l353 lab=pulseb}
C {lab_pin.sym} 660 1610 0 1 {name=l354 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 920 1580 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920 1550 0 1 {name=l355 lab=PULSE}
C {lab_pin.sym} 920 1610 0 1 {name=l356 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1180 1580 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1180 1550 0 1 {name=l357 lab=rs}
C {lab_pin.sym} 1180 1610 0 1 {name=l358 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1440 1580 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 1550 0 1 {name=l359 lab=fb}
C {lab_pin.sym} 1440 1610 0 1 {name=l360 lab=GND}
T {hv logic, leaks little at 70 C} 440 -460 0 0 0.2 0.2 {}
T {reset on a trip or while RDY is low} 960 -460 0 0 0.2 0.2 {}
T {set on the START level while idle} 2000 -460 0 0 0.2 0.2 {}
T {pulse latch, q side} 700 -240 0 0 0.2 0.2 {}
T {pulse latch, qb side} 1740 -240 0 0 0.2 0.2 {}
T {enables follow qb, after the latch has resolved} 2780 -240 0 0 0.2 0.2 {}
T {hold-off, rises at once when a pulse starts} 960 -20 0 0 0.2 0.2 {}
T {weak, no new set for 0.25 to 0.7 us after a pulse, while vc and the loop settle} 1220 -20 0 0 0.2 0.2 {}
T {hold-off timing, 0.1 pF} 1480 -20 0 0 0.2 0.2 {}
T {squares the hold edge} 1740 -20 0 0 0.2 0.2 {}
T {PULSE only in mode 2} 2780 -20 0 0 0.2 0.2 {}
T {lv, sharp edge into the logic and the switch} 960 200 0 0 0.2 0.2 {}
T {lv, sharp DONE edge} 1480 200 0 0 0.2 0.2 {}
T {tail, off between pulses} 2000 200 0 0 0.2 0.2 {}
T {hv switch, blocks the tail between pulses} 2260 200 0 0 0.2 0.2 {}
T {pair, 2/1 for low offset at 1 uA} 2520 200 0 0 0.2 0.2 {}
T {matched to M1A} 2780 200 0 0 0.2 0.2 {}
T {mirror load} 3040 200 0 0 0.2 0.2 {}
T {matched to MP1B} 440 420 0 0 0.2 0.2 {}
T {holds MPF off between pulses} 700 420 0 0 0.2 0.2 {}
T {10 units, 1 uA into R} 960 420 0 0 0.2 0.2 {}
T {600k, sets the ramp current with VREF} 1220 420 0 0 0.2 0.2 {}
T {1.9k, break point for the loop-gain bench, pole far above 1 GHz} 1480 420 0 0 0.2 0.2 {}
T {dominant pole of the forcing loop, 3.4 pF} 1740 420 0 0 0.2 0.2 {}
T {10k, zero on the rs pole, 60 degrees margin} 2000 420 0 0 0.2 0.2 {}
T {1 unit, 100 nA ramp} 2260 420 0 0 0.2 0.2 {}
T {empties the timing node between pulses} 2520 420 0 0 0.2 0.2 {}
T {0.65 of nominal} 2780 420 0 0 0.2 0.2 {}
T {0.1 of nominal} 3040 420 0 0 0.2 0.2 {}
T {0.2 of nominal} 440 640 0 0 0.2 0.2 {}
T {0.4 of nominal} 700 640 0 0 0.2 0.2 {}
T {code switch, under 1 kOhm on} 960 640 0 0 0.2 0.2 {}
T {code switch} 1220 640 0 0 0.2 0.2 {}
T {code switch} 1480 640 0 0 0.2 0.2 {}
T {ties an unused bottom plate to vc, so it never floats below ground} 1740 640 0 0 0.2 0.2 {}
T {code inverters} 2520 640 0 0 0.2 0.2 {}
T {comparator tail on VREF, about 1 uA} 1220 860 0 0 0.2 0.2 {}
T {hv switch, blocks the tail between pulses} 1480 860 0 0 0.2 0.2 {}
T {comparator pair} 1740 860 0 0 0.2 0.2 {}
T {matched to M2A} 2000 860 0 0 0.2 0.2 {}
T {mirror load} 2260 860 0 0 0.2 0.2 {}
T {matched to MP2B} 2520 860 0 0 0.2 0.2 {}
T {parks the comparator output high} 2780 860 0 0 0.2 0.2 {}
T {second stage} 3040 860 0 0 0.2 0.2 {}
T {second stage load} 440 1080 0 0 0.2 0.2 {}
T {hv switch} 700 1080 0 0 0.2 0.2 {}
T {parks o3 low} 960 1080 0 0 0.2 0.2 {}
T {squares the comparator edge, low on a trip} 1220 1080 0 0 0.2 0.2 {}
T {holds VREF against tail switching kickback} 1740 1080 0 0 0.2 0.2 {}
T {idle clamps, no node floats and no current flows} 2000 1080 0 0 0.2 0.2 {}
T {wire load} 2780 1080 0 0 0.2 0.2 {}
T {wire load} 3040 1080 0 0 0.2 0.2 {}
T {wire load} 960 1520 0 0 0.2 0.2 {}
T {wire load} 1220 1520 0 0 0.2 0.2 {}
