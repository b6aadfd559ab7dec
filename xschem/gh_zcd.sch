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
T {bias and enable} -100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MB0 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l1 lab=VS}
C {lab_pin.sym} 380 -400 0 0 {name=l2 lab=ibias_mirror}
C {lab_pin.sym} 420 -370 0 1 {name=l3 lab=ibias_mirror}
C {lab_pin.sym} 420 -400 0 1 {name=l4 lab=VS}
T {diode for the reference's 19 nA, so 1 um
of mirror width is 1.9 nA} 440 -478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -400 0 0 {name=MB4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -430 0 1 {name=l5 lab=VS}
C {lab_pin.sym} 700 -400 0 0 {name=l6 lab=ibias_mirror}
C {lab_pin.sym} 740 -370 0 1 {name=l7 lab=sink_bias}
C {lab_pin.sym} 740 -400 0 1 {name=l8 lab=VS}
T {3.8 nA for the NMOS sinks} 760 -464 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -400 0 0 {name=MB5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=l9 lab=sink_bias}
C {lab_pin.sym} 1020 -400 0 0 {name=l10 lab=sink_bias}
C {lab_pin.sym} 1060 -370 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 1060 -400 0 1 {name=l12 lab=GND}
T {diode of the sinks, 4 um is 3.8 nA;
L of 2 um keeps the 129 nA sinks small} 1080 -478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -400 0 0 {name=MEP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -430 0 1 {name=l13 lab=VS}
C {lab_pin.sym} 1340 -400 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1380 -370 0 1 {name=l15 lab=en_b}
C {lab_pin.sym} 1380 -400 0 1 {name=l16 lab=VS}
T {EN inverted for the clears} 1400 -464 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -400 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 1 {name=l17 lab=en_b}
C {lab_pin.sym} 1660 -400 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1700 -370 0 1 {name=l19 lab=GND}
C {lab_pin.sym} 1700 -400 0 1 {name=l20 lab=GND}
T {minimum hv NMOS of the EN inverter} 1720 -464 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -400 0 0 {name=MBS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l21 lab=ibias_mirror}
C {lab_pin.sym} 1980 -400 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 2020 -370 0 1 {name=l23 lab=IBIAS}
C {lab_pin.sym} 2020 -400 0 1 {name=l24 lab=GND}
T {bias sink opened while held off,
so the detector draws nothing below Rdy} 2040 -478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -400 0 0 {name=MBH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -430 0 1 {name=l25 lab=VS}
C {lab_pin.sym} 2300 -400 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 2340 -370 0 1 {name=l27 lab=ibias_mirror}
C {lab_pin.sym} 2340 -400 0 1 {name=l28 lab=VS}
T {mirrors parked off} 2360 -464 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -400 0 0 {name=MBL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -430 0 1 {name=l29 lab=IBIAS}
C {lab_pin.sym} 2620 -400 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 2660 -370 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 2660 -400 0 1 {name=l32 lab=GND}
T {IBIAS pin held at ground while held off,
so no node floats} 2680 -478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -400 0 0 {name=MSBO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -430 0 1 {name=l33 lab=sink_bias}
C {lab_pin.sym} 2940 -400 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 2980 -370 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 2980 -400 0 1 {name=l36 lab=GND}
T {sinks parked off} 3000 -464 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -400 0 0 {name=MB6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 -430 0 1 {name=l37 lab=VS}
C {lab_pin.sym} 3260 -400 0 0 {name=l38 lab=cascode_bias}
C {lab_pin.sym} 3300 -370 0 1 {name=l39 lab=cascode_bias}
C {lab_pin.sym} 3300 -400 0 1 {name=l40 lab=VS}
T {diode of the replica cascodes, a tenth
of MCCP at a 34th of its current, so
sense_p sits about 40 mV above VS
(hand estimate)} 3320 -506 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -400 0 0 {name=MB7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 1 {name=l41 lab=cascode_bias}
C {lab_pin.sym} 3580 -400 0 0 {name=l42 lab=sink_bias}
C {lab_pin.sym} 3620 -370 0 1 {name=l43 lab=GND}
C {lab_pin.sym} 3620 -400 0 1 {name=l44 lab=GND}
T {3.8 nA into MB6} 3640 -464 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3920 -400 0 0 {name=CWCB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3920 -430 0 1 {name=l45 lab=cascode_bias}
C {lab_pin.sym} 3920 -370 0 1 {name=l46 lab=GND}
T {wire load} 3960 -464 0 0 0.2 0.2 {}
T {VP conduction, arming and trip} -100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MCSP l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l47 lab=VP}
C {lab_pin.sym} 380 0 0 0 {name=l48 lab=VS}
C {lab_pin.sym} 420 30 0 1 {name=l49 lab=sense_p}
C {lab_pin.sym} 420 0 0 1 {name=l50 lab=VS}
T {replica of the bridge's high diode on VP, one of
its 120 fingers: it carries 1/103 of the diode's
current at every corner (simulated), so
VP is armed above about 13.5 uA} 440 -106 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MCCP l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l51 lab=sense_p}
C {lab_pin.sym} 700 0 0 0 {name=l52 lab=cascode_bias}
C {lab_pin.sym} 740 30 0 1 {name=l53 lab=conduct_p}
C {lab_pin.sym} 740 0 0 1 {name=l54 lab=VS}
T {cascode, holds sense_p near VS, where the
diode's own drain is, so the replica sees
the same V_DS} 760 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MKP l=2u w=136u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l55 lab=conduct_p}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=sink_bias}
C {lab_pin.sym} 1060 30 0 1 {name=l57 lab=GND}
C {lab_pin.sym} 1060 0 0 1 {name=l58 lab=GND}
T {129 nA against the replica, drawn from
the pin and only while it conducts} 1080 -78 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MCLP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l59 lab=conduct_p}
C {lab_pin.sym} 1340 0 0 0 {name=l60 lab=conduct_p}
C {lab_pin.sym} 1380 30 0 1 {name=l61 lab=GND}
C {lab_pin.sym} 1380 0 0 1 {name=l62 lab=GND}
T {takes the replica's excess, so conduct_p
stays under 0.9 V and MQP turns once
the excess is its 1.9 nA} 1400 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MKEP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l63 lab=conduct_p}
C {lab_pin.sym} 1660 0 0 0 {name=l64 lab=en_b}
C {lab_pin.sym} 1700 30 0 1 {name=l65 lab=GND}
C {lab_pin.sym} 1700 0 0 1 {name=l66 lab=GND}
T {takes the replica's current
while EN is low} 1720 -78 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MQP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l67 lab=quiet_p}
C {lab_pin.sym} 1980 0 0 0 {name=l68 lab=conduct_p}
C {lab_pin.sym} 2020 30 0 1 {name=l69 lab=GND}
C {lab_pin.sym} 2020 0 0 1 {name=l70 lab=GND}
T {quiet_p falls while VP conducts} 2040 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 0 0 0 {name=MQLP l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 1 {name=l71 lab=VS}
C {lab_pin.sym} 2300 0 0 0 {name=l72 lab=ibias_mirror}
C {lab_pin.sym} 2340 30 0 1 {name=l73 lab=quiet_p}
C {lab_pin.sym} 2340 0 0 1 {name=l74 lab=VS}
T {1.9 nA load} 2360 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 0 0 0 {name=MQHP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 1 {name=l75 lab=VS}
C {lab_pin.sym} 2620 0 0 0 {name=l76 lab=EN}
C {lab_pin.sym} 2660 30 0 1 {name=l77 lab=quiet_p}
C {lab_pin.sym} 2660 0 0 1 {name=l78 lab=VS}
T {holds quiet_p high while EN is low,
so nothing arms at enable} 2680 -78 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 0 0 0 {name=MHDP l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -30 0 1 {name=l79 lab=hold_p}
C {lab_pin.sym} 2940 0 0 0 {name=l80 lab=quiet_p}
C {lab_pin.sym} 2980 30 0 1 {name=l81 lab=GND}
C {lab_pin.sym} 2980 0 0 1 {name=l82 lab=GND}
T {hold_p rises only once quiet_p is below
the trip stack's threshold: four times the
width of MTQP, against a quarter of MRP} 3000 -92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 0 0 0 {name=MHLP l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 1 {name=l83 lab=VS}
C {lab_pin.sym} 3260 0 0 0 {name=l84 lab=ibias_mirror}
C {lab_pin.sym} 3300 30 0 1 {name=l85 lab=hold_p}
C {lab_pin.sym} 3300 0 0 1 {name=l86 lab=VS}
T {1.9 nA load} 3320 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MAP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l87 lab=VS}
C {lab_pin.sym} 3580 0 0 0 {name=l88 lab=hold_p}
C {lab_pin.sym} 3620 30 0 1 {name=l89 lab=armed_p}
C {lab_pin.sym} 3620 0 0 1 {name=l90 lab=GND}
T {follower, arms while VP conducts} 3640 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 0 0 0 {name=MALP l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 -30 0 1 {name=l91 lab=armed_p}
C {lab_pin.sym} 3900 0 0 0 {name=l92 lab=sink_bias}
C {lab_pin.sym} 3940 30 0 1 {name=l93 lab=GND}
C {lab_pin.sym} 3940 0 0 1 {name=l94 lab=GND}
T {0.95 nA leak, so ZP ends 17 to 170 us
after its trip (simulated, three corners)} 3960 -78 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 0 0 0 {name=MAEP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 -30 0 1 {name=l95 lab=armed_p}
C {lab_pin.sym} 4220 0 0 0 {name=l96 lab=en_b}
C {lab_pin.sym} 4260 30 0 1 {name=l97 lab=GND}
C {lab_pin.sym} 4260 0 0 1 {name=l98 lab=GND}
T {clears the arm while EN is low} 4280 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4560 0 0 0 {name=CAP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4560 -30 0 1 {name=l99 lab=armed_p}
C {lab_pin.sym} 4560 30 0 1 {name=l100 lab=GND}
T {about 0.1 pF, the hold of the arm} 4600 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MTAP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l101 lab=idle_p}
C {lab_pin.sym} 380 260 0 0 {name=l102 lab=armed_p}
C {lab_pin.sym} 420 290 0 1 {name=l103 lab=stack_p}
C {lab_pin.sym} 420 260 0 1 {name=l104 lab=GND}
T {trip: idle_p falls once VP has
conducted and conducts no longer} 440 182 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=MTQP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l105 lab=stack_p}
C {lab_pin.sym} 700 260 0 0 {name=l106 lab=quiet_p}
C {lab_pin.sym} 740 290 0 1 {name=l107 lab=GND}
C {lab_pin.sym} 740 260 0 1 {name=l108 lab=GND}
T {second input of the trip stack} 760 196 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=MRP l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l109 lab=VS}
C {lab_pin.sym} 1020 260 0 0 {name=l110 lab=ibias_mirror}
C {lab_pin.sym} 1060 290 0 1 {name=l111 lab=idle_p}
C {lab_pin.sym} 1060 260 0 1 {name=l112 lab=VS}
T {7.6 nA pull-up} 1080 196 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 260 0 0 {name=MHP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 230 0 1 {name=l113 lab=VS}
C {lab_pin.sym} 1340 260 0 0 {name=l114 lab=EN}
C {lab_pin.sym} 1380 290 0 1 {name=l115 lab=idle_p}
C {lab_pin.sym} 1380 260 0 1 {name=l116 lab=VS}
T {holds idle_p high while EN is low,
with or without bias} 1400 182 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=MIAPP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1660 260 0 0 {name=l118 lab=idle_p}
C {lab_pin.sym} 1700 290 0 1 {name=l119 lab=level_p}
C {lab_pin.sym} 1700 260 0 1 {name=l120 lab=VDD}
T {hv, takes the VS-level idle_p} 1720 196 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 260 0 0 {name=MIAPN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l121 lab=level_p}
C {lab_pin.sym} 1980 260 0 0 {name=l122 lab=idle_p}
C {lab_pin.sym} 2020 290 0 1 {name=l123 lab=GND}
C {lab_pin.sym} 2020 260 0 1 {name=l124 lab=GND}
T {minimum hv NMOS} 2040 196 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 260 0 0 {name=MIBPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 230 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2300 260 0 0 {name=l126 lab=level_p}
C {lab_pin.sym} 2340 290 0 1 {name=l127 lab=buffer_p}
C {lab_pin.sym} 2340 260 0 1 {name=l128 lab=VDD}
T {lv chain sharpens the edge} 2360 196 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 260 0 0 {name=MIBPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 230 0 1 {name=l129 lab=buffer_p}
C {lab_pin.sym} 2620 260 0 0 {name=l130 lab=level_p}
C {lab_pin.sym} 2660 290 0 1 {name=l131 lab=GND}
C {lab_pin.sym} 2660 260 0 1 {name=l132 lab=GND}
T {half the PMOS width} 2680 196 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 260 0 0 {name=MIDPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 230 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 2940 260 0 0 {name=l134 lab=buffer_p}
C {lab_pin.sym} 2980 290 0 1 {name=l135 lab=ZP}
C {lab_pin.sym} 2980 260 0 1 {name=l136 lab=VDD}
T {lv output stage, 1.4 ns rise
into two gate loads} 3000 182 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 260 0 0 {name=MIDPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 230 0 1 {name=l137 lab=ZP}
C {lab_pin.sym} 3260 260 0 0 {name=l138 lab=buffer_p}
C {lab_pin.sym} 3300 290 0 1 {name=l139 lab=GND}
C {lab_pin.sym} 3300 260 0 1 {name=l140 lab=GND}
T {half the PMOS width} 3320 196 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 480 0 0 {name=CWSP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l141 lab=sense_p}
C {lab_pin.sym} 400 510 0 1 {name=l142 lab=GND}
T {wire load} 440 416 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 480 0 0 {name=CWCP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l143 lab=conduct_p}
C {lab_pin.sym} 720 510 0 1 {name=l144 lab=GND}
T {wire load} 760 416 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 480 0 0 {name=CWQP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 450 0 1 {name=l145 lab=quiet_p}
C {lab_pin.sym} 1040 510 0 1 {name=l146 lab=GND}
T {wire load} 1080 416 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 480 0 0 {name=CWAP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 450 0 1 {name=l147 lab=armed_p}
C {lab_pin.sym} 1360 510 0 1 {name=l148 lab=GND}
T {wire load} 1400 416 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 480 0 0 {name=CWTP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 450 0 1 {name=l149 lab=stack_p}
C {lab_pin.sym} 1680 510 0 1 {name=l150 lab=GND}
T {wire load} 1720 416 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 480 0 0 {name=CWHP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 450 0 1 {name=l151 lab=hold_p}
C {lab_pin.sym} 2000 510 0 1 {name=l152 lab=GND}
T {wire load} 2040 416 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2320 480 0 0 {name=CWIP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2320 450 0 1 {name=l153 lab=idle_p}
C {lab_pin.sym} 2320 510 0 1 {name=l154 lab=GND}
T {wire load} 2360 416 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2640 480 0 0 {name=CWLP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2640 450 0 1 {name=l155 lab=level_p}
C {lab_pin.sym} 2640 510 0 1 {name=l156 lab=GND}
T {wire load} 2680 416 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2960 480 0 0 {name=CWBP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2960 450 0 1 {name=l157 lab=buffer_p}
C {lab_pin.sym} 2960 510 0 1 {name=l158 lab=GND}
T {wire load} 3000 416 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3280 480 0 0 {name=CWOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3280 450 0 1 {name=l159 lab=ZP}
C {lab_pin.sym} 3280 510 0 1 {name=l160 lab=GND}
T {wire load} 3320 416 0 0 0.2 0.2 {}
T {VN conduction, arming and trip} -100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MCSN l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l161 lab=VN}
C {lab_pin.sym} 380 800 0 0 {name=l162 lab=VS}
C {lab_pin.sym} 420 830 0 1 {name=l163 lab=sense_n}
C {lab_pin.sym} 420 800 0 1 {name=l164 lab=VS}
T {replica of the bridge's high diode on VN, one of
its 120 fingers: it carries 1/103 of the diode's
current at every corner (simulated), so
VN is armed above about 13.5 uA} 440 694 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=MCCN l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l165 lab=sense_n}
C {lab_pin.sym} 700 800 0 0 {name=l166 lab=cascode_bias}
C {lab_pin.sym} 740 830 0 1 {name=l167 lab=conduct_n}
C {lab_pin.sym} 740 800 0 1 {name=l168 lab=VS}
T {cascode, holds sense_n near VS, where the
diode's own drain is, so the replica sees
the same V_DS} 760 708 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MKN l=2u w=136u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l169 lab=conduct_n}
C {lab_pin.sym} 1020 800 0 0 {name=l170 lab=sink_bias}
C {lab_pin.sym} 1060 830 0 1 {name=l171 lab=GND}
C {lab_pin.sym} 1060 800 0 1 {name=l172 lab=GND}
T {129 nA against the replica, drawn from
the pin and only while it conducts} 1080 722 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 800 0 0 {name=MCLN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 770 0 1 {name=l173 lab=conduct_n}
C {lab_pin.sym} 1340 800 0 0 {name=l174 lab=conduct_n}
C {lab_pin.sym} 1380 830 0 1 {name=l175 lab=GND}
C {lab_pin.sym} 1380 800 0 1 {name=l176 lab=GND}
T {takes the replica's excess, so conduct_n
stays under 0.9 V and MQN turns once
the excess is its 1.9 nA} 1400 708 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=MKEN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l177 lab=conduct_n}
C {lab_pin.sym} 1660 800 0 0 {name=l178 lab=en_b}
C {lab_pin.sym} 1700 830 0 1 {name=l179 lab=GND}
C {lab_pin.sym} 1700 800 0 1 {name=l180 lab=GND}
T {takes the replica's current
while EN is low} 1720 722 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MQN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l181 lab=quiet_n}
C {lab_pin.sym} 1980 800 0 0 {name=l182 lab=conduct_n}
C {lab_pin.sym} 2020 830 0 1 {name=l183 lab=GND}
C {lab_pin.sym} 2020 800 0 1 {name=l184 lab=GND}
T {quiet_n falls while VN conducts} 2040 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 800 0 0 {name=MQLN l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 770 0 1 {name=l185 lab=VS}
C {lab_pin.sym} 2300 800 0 0 {name=l186 lab=ibias_mirror}
C {lab_pin.sym} 2340 830 0 1 {name=l187 lab=quiet_n}
C {lab_pin.sym} 2340 800 0 1 {name=l188 lab=VS}
T {1.9 nA load} 2360 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 800 0 0 {name=MQHN l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 770 0 1 {name=l189 lab=VS}
C {lab_pin.sym} 2620 800 0 0 {name=l190 lab=EN}
C {lab_pin.sym} 2660 830 0 1 {name=l191 lab=quiet_n}
C {lab_pin.sym} 2660 800 0 1 {name=l192 lab=VS}
T {holds quiet_n high while EN is low,
so nothing arms at enable} 2680 722 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 800 0 0 {name=MHDN l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 770 0 1 {name=l193 lab=hold_n}
C {lab_pin.sym} 2940 800 0 0 {name=l194 lab=quiet_n}
C {lab_pin.sym} 2980 830 0 1 {name=l195 lab=GND}
C {lab_pin.sym} 2980 800 0 1 {name=l196 lab=GND}
T {hold_n rises only once quiet_n is below
the trip stack's threshold: four times the
width of MTQN, against a quarter of MRN} 3000 708 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 800 0 0 {name=MHLN l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3300 770 0 1 {name=l197 lab=VS}
C {lab_pin.sym} 3260 800 0 0 {name=l198 lab=ibias_mirror}
C {lab_pin.sym} 3300 830 0 1 {name=l199 lab=hold_n}
C {lab_pin.sym} 3300 800 0 1 {name=l200 lab=VS}
T {1.9 nA load} 3320 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 800 0 0 {name=MAN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l201 lab=VS}
C {lab_pin.sym} 3580 800 0 0 {name=l202 lab=hold_n}
C {lab_pin.sym} 3620 830 0 1 {name=l203 lab=armed_n}
C {lab_pin.sym} 3620 800 0 1 {name=l204 lab=GND}
T {follower, arms while VN conducts} 3640 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 800 0 0 {name=MALN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 770 0 1 {name=l205 lab=armed_n}
C {lab_pin.sym} 3900 800 0 0 {name=l206 lab=sink_bias}
C {lab_pin.sym} 3940 830 0 1 {name=l207 lab=GND}
C {lab_pin.sym} 3940 800 0 1 {name=l208 lab=GND}
T {0.95 nA leak, so ZN ends 17 to 170 us
after its trip (simulated, three corners)} 3960 722 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 800 0 0 {name=MAEN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 770 0 1 {name=l209 lab=armed_n}
C {lab_pin.sym} 4220 800 0 0 {name=l210 lab=en_b}
C {lab_pin.sym} 4260 830 0 1 {name=l211 lab=GND}
C {lab_pin.sym} 4260 800 0 1 {name=l212 lab=GND}
T {clears the arm while EN is low} 4280 736 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4560 800 0 0 {name=CAN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4560 770 0 1 {name=l213 lab=armed_n}
C {lab_pin.sym} 4560 830 0 1 {name=l214 lab=GND}
T {about 0.1 pF, the hold of the arm} 4600 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1060 0 0 {name=MTAN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l215 lab=idle_n}
C {lab_pin.sym} 380 1060 0 0 {name=l216 lab=armed_n}
C {lab_pin.sym} 420 1090 0 1 {name=l217 lab=stack_n}
C {lab_pin.sym} 420 1060 0 1 {name=l218 lab=GND}
T {trip: idle_n falls once VN has
conducted and conducts no longer} 440 982 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1060 0 0 {name=MTQN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 1 {name=l219 lab=stack_n}
C {lab_pin.sym} 700 1060 0 0 {name=l220 lab=quiet_n}
C {lab_pin.sym} 740 1090 0 1 {name=l221 lab=GND}
C {lab_pin.sym} 740 1060 0 1 {name=l222 lab=GND}
T {second input of the trip stack} 760 996 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1060 0 0 {name=MRN l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l223 lab=VS}
C {lab_pin.sym} 1020 1060 0 0 {name=l224 lab=ibias_mirror}
C {lab_pin.sym} 1060 1090 0 1 {name=l225 lab=idle_n}
C {lab_pin.sym} 1060 1060 0 1 {name=l226 lab=VS}
T {7.6 nA pull-up} 1080 996 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1060 0 0 {name=MHN l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1030 0 1 {name=l227 lab=VS}
C {lab_pin.sym} 1340 1060 0 0 {name=l228 lab=EN}
C {lab_pin.sym} 1380 1090 0 1 {name=l229 lab=idle_n}
C {lab_pin.sym} 1380 1060 0 1 {name=l230 lab=VS}
T {holds idle_n high while EN is low,
with or without bias} 1400 982 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1060 0 0 {name=MIANP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 1660 1060 0 0 {name=l232 lab=idle_n}
C {lab_pin.sym} 1700 1090 0 1 {name=l233 lab=level_n}
C {lab_pin.sym} 1700 1060 0 1 {name=l234 lab=VDD}
T {hv, takes the VS-level idle_n} 1720 996 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1060 0 0 {name=MIANN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l235 lab=level_n}
C {lab_pin.sym} 1980 1060 0 0 {name=l236 lab=idle_n}
C {lab_pin.sym} 2020 1090 0 1 {name=l237 lab=GND}
C {lab_pin.sym} 2020 1060 0 1 {name=l238 lab=GND}
T {minimum hv NMOS} 2040 996 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 1060 0 0 {name=MIBNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 1030 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2300 1060 0 0 {name=l240 lab=level_n}
C {lab_pin.sym} 2340 1090 0 1 {name=l241 lab=buffer_n}
C {lab_pin.sym} 2340 1060 0 1 {name=l242 lab=VDD}
T {lv chain sharpens the edge} 2360 996 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1060 0 0 {name=MIBNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1030 0 1 {name=l243 lab=buffer_n}
C {lab_pin.sym} 2620 1060 0 0 {name=l244 lab=level_n}
C {lab_pin.sym} 2660 1090 0 1 {name=l245 lab=GND}
C {lab_pin.sym} 2660 1060 0 1 {name=l246 lab=GND}
T {half the PMOS width} 2680 996 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 1060 0 0 {name=MIDNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1030 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2940 1060 0 0 {name=l248 lab=buffer_n}
C {lab_pin.sym} 2980 1090 0 1 {name=l249 lab=ZN}
C {lab_pin.sym} 2980 1060 0 1 {name=l250 lab=VDD}
T {lv output stage, 1.4 ns rise
into two gate loads} 3000 982 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1060 0 0 {name=MIDNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 1030 0 1 {name=l251 lab=ZN}
C {lab_pin.sym} 3260 1060 0 0 {name=l252 lab=buffer_n}
C {lab_pin.sym} 3300 1090 0 1 {name=l253 lab=GND}
C {lab_pin.sym} 3300 1060 0 1 {name=l254 lab=GND}
T {half the PMOS width} 3320 996 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1280 0 0 {name=CWSN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1250 0 1 {name=l255 lab=sense_n}
C {lab_pin.sym} 400 1310 0 1 {name=l256 lab=GND}
T {wire load} 440 1216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1280 0 0 {name=CWCN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l257 lab=conduct_n}
C {lab_pin.sym} 720 1310 0 1 {name=l258 lab=GND}
T {wire load} 760 1216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1280 0 0 {name=CWQN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1250 0 1 {name=l259 lab=quiet_n}
C {lab_pin.sym} 1040 1310 0 1 {name=l260 lab=GND}
T {wire load} 1080 1216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1280 0 0 {name=CWAN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 1250 0 1 {name=l261 lab=armed_n}
C {lab_pin.sym} 1360 1310 0 1 {name=l262 lab=GND}
T {wire load} 1400 1216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1280 0 0 {name=CWTN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 1250 0 1 {name=l263 lab=stack_n}
C {lab_pin.sym} 1680 1310 0 1 {name=l264 lab=GND}
T {wire load} 1720 1216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1280 0 0 {name=CWHN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1250 0 1 {name=l265 lab=hold_n}
C {lab_pin.sym} 2000 1310 0 1 {name=l266 lab=GND}
T {wire load} 2040 1216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2320 1280 0 0 {name=CWIN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2320 1250 0 1 {name=l267 lab=idle_n}
C {lab_pin.sym} 2320 1310 0 1 {name=l268 lab=GND}
T {wire load} 2360 1216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2640 1280 0 0 {name=CWLN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2640 1250 0 1 {name=l269 lab=level_n}
C {lab_pin.sym} 2640 1310 0 1 {name=l270 lab=GND}
T {wire load} 2680 1216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2960 1280 0 0 {name=CWBN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2960 1250 0 1 {name=l271 lab=buffer_n}
C {lab_pin.sym} 2960 1310 0 1 {name=l272 lab=GND}
T {wire load} 3000 1216 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3280 1280 0 0 {name=CWON model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3280 1250 0 1 {name=l273 lab=ZN}
C {lab_pin.sym} 3280 1310 0 1 {name=l274 lab=GND}
T {wire load} 3320 1216 0 0 0.2 0.2 {}
T {No stage has positive feedback, so no decision can flip inside one long time step. Every stage of a side sits at its
rest level while the pin is off its clamp, and the only static draw is the bias (32 nA at 2.5 V, simulated).} 400 1700 0 0 0.2 0.2 {}
