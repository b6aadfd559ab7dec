v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=LX}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=VN}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=PULSE}
C {iopin.sym} 0 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=VS}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=GND}
C {ipin.sym} 0 -280 0 0 {name=p7 lab=HOLD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MA l=0.45u w=1000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l1 lab=LX}
C {lab_pin.sym} 380 -400 0 0 {name=l2 lab=g}
C {lab_pin.sym} 420 -370 0 1 {name=l3 lab=cs}
C {lab_pin.sym} 420 -400 0 1 {name=l4 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -400 0 0 {name=MB l=0.45u w=1000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -430 0 1 {name=l5 lab=VN}
C {lab_pin.sym} 640 -400 0 0 {name=l6 lab=g}
C {lab_pin.sym} 680 -370 0 1 {name=l7 lab=cs}
C {lab_pin.sym} 680 -400 0 1 {name=l8 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 920 -400 0 0 {name=CB model=cap_cmim w=200u l=200u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l9 lab=bst}
C {lab_pin.sym} 920 -370 0 1 {name=l10 lab=cs}
C {sg13g2_pr/rppd.sym} 1180 -400 0 0 {name=RR w=0.5u l=19.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 -430 0 1 {name=l11 lab=VS}
C {lab_pin.sym} 1180 -370 0 1 {name=l12 lab=vr}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -400 0 0 {name=MR l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -430 0 1 {name=l13 lab=vr}
C {lab_pin.sym} 1420 -400 0 0 {name=l14 lab=bst}
C {lab_pin.sym} 1460 -370 0 1 {name=l15 lab=bst}
C {lab_pin.sym} 1460 -400 0 1 {name=l16 lab=bst}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MPA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l17 lab=bst}
C {lab_pin.sym} 1680 -400 0 0 {name=l18 lab=ab}
C {lab_pin.sym} 1720 -370 0 1 {name=l19 lab=a}
C {lab_pin.sym} 1720 -400 0 1 {name=l20 lab=bst}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -400 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -430 0 1 {name=l21 lab=bst}
C {lab_pin.sym} 1940 -400 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1980 -370 0 1 {name=l23 lab=ab}
C {lab_pin.sym} 1980 -400 0 1 {name=l24 lab=bst}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -400 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -430 0 1 {name=l25 lab=a}
C {lab_pin.sym} 2200 -400 0 0 {name=l26 lab=ab}
C {lab_pin.sym} 2240 -370 0 1 {name=l27 lab=cs}
C {lab_pin.sym} 2240 -400 0 1 {name=l28 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -400 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -430 0 1 {name=l29 lab=ab}
C {lab_pin.sym} 2460 -400 0 0 {name=l30 lab=a}
C {lab_pin.sym} 2500 -370 0 1 {name=l31 lab=cs}
C {lab_pin.sym} 2500 -400 0 1 {name=l32 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2740 -400 0 0 {name=CA model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2740 -430 0 1 {name=l33 lab=bst}
C {lab_pin.sym} 2740 -370 0 1 {name=l34 lab=a}
C {sg13g2_pr/cap_cmim.sym} 400 -180 0 0 {name=CAB model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -210 0 1 {name=l35 lab=ab}
C {lab_pin.sym} 400 -150 0 1 {name=l36 lab=cs}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -180 0 0 {name=MNA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -210 0 1 {name=l37 lab=a}
C {lab_pin.sym} 640 -180 0 0 {name=l38 lab=VS}
C {lab_pin.sym} 680 -150 0 1 {name=l39 lab=na}
C {lab_pin.sym} 680 -180 0 1 {name=l40 lab=GND}
C {sg13g2_pr/rppd.sym} 920 -180 0 0 {name=RP w=0.5u l=19.5u model=rppd body=GND spiceprefix=X b=9 m=1}
C {lab_pin.sym} 920 -210 0 1 {name=l41 lab=PULSE}
C {lab_pin.sym} 920 -150 0 1 {name=l42 lab=pulse_in}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -180 0 0 {name=MNA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -210 0 1 {name=l43 lab=na}
C {lab_pin.sym} 1160 -180 0 0 {name=l44 lab=pulse_in}
C {lab_pin.sym} 1200 -150 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 1200 -180 0 1 {name=l46 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -180 0 0 {name=MNB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -210 0 1 {name=l47 lab=ab}
C {lab_pin.sym} 1420 -180 0 0 {name=l48 lab=VS}
C {lab_pin.sym} 1460 -150 0 1 {name=l49 lab=nb}
C {lab_pin.sym} 1460 -180 0 1 {name=l50 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -180 0 0 {name=MNB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 1680 -180 0 0 {name=l52 lab=pulse_b}
C {lab_pin.sym} 1720 -150 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 1720 -180 0 1 {name=l54 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -180 0 0 {name=MIPBP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -210 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1940 -180 0 0 {name=l56 lab=pulse_in}
C {lab_pin.sym} 1980 -150 0 1 {name=l57 lab=pulse_b}
C {lab_pin.sym} 1980 -180 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -180 0 0 {name=MIPBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -210 0 1 {name=l59 lab=pulse_b}
C {lab_pin.sym} 2200 -180 0 0 {name=l60 lab=pulse_in}
C {lab_pin.sym} 2240 -150 0 1 {name=l61 lab=GND}
C {lab_pin.sym} 2240 -180 0 1 {name=l62 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -180 0 0 {name=MIF1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -210 0 1 {name=l63 lab=bst}
C {lab_pin.sym} 2460 -180 0 0 {name=l64 lab=a}
C {lab_pin.sym} 2500 -150 0 1 {name=l65 lab=x}
C {lab_pin.sym} 2500 -180 0 1 {name=l66 lab=bst}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -180 0 0 {name=MIF1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -210 0 1 {name=l67 lab=x}
C {lab_pin.sym} 2720 -180 0 0 {name=l68 lab=a}
C {lab_pin.sym} 2760 -150 0 1 {name=l69 lab=cs}
C {lab_pin.sym} 2760 -180 0 1 {name=l70 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 40 0 0 {name=MIF2P l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l71 lab=bst}
C {lab_pin.sym} 380 40 0 0 {name=l72 lab=x}
C {lab_pin.sym} 420 70 0 1 {name=l73 lab=y}
C {lab_pin.sym} 420 40 0 1 {name=l74 lab=bst}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 40 0 0 {name=MIF2N l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 10 0 1 {name=l75 lab=y}
C {lab_pin.sym} 640 40 0 0 {name=l76 lab=x}
C {lab_pin.sym} 680 70 0 1 {name=l77 lab=cs}
C {lab_pin.sym} 680 40 0 1 {name=l78 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 40 0 0 {name=MPU l=0.4u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 10 0 1 {name=l79 lab=bst}
C {lab_pin.sym} 900 40 0 0 {name=l80 lab=y}
C {lab_pin.sym} 940 70 0 1 {name=l81 lab=g}
C {lab_pin.sym} 940 40 0 1 {name=l82 lab=bst}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 40 0 0 {name=MPD l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 10 0 1 {name=l83 lab=g}
C {lab_pin.sym} 1160 40 0 0 {name=l84 lab=y}
C {lab_pin.sym} 1200 70 0 1 {name=l85 lab=cs}
C {lab_pin.sym} 1200 40 0 1 {name=l86 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 40 0 0 {name=MCL l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 10 0 1 {name=l87 lab=GND}
C {lab_pin.sym} 1420 40 0 0 {name=l88 lab=GND}
C {lab_pin.sym} 1460 70 0 1 {name=l89 lab=LX}
C {lab_pin.sym} 1460 40 0 1 {name=l90 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 40 0 0 {name=MCH l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 10 0 1 {name=l91 lab=LX}
C {lab_pin.sym} 1680 40 0 0 {name=l92 lab=VS}
C {lab_pin.sym} 1720 70 0 1 {name=l93 lab=VS}
C {lab_pin.sym} 1720 40 0 1 {name=l94 lab=VS}
T {1 mm, the switch share of the 10 ohm loop budget with margin} 440 -460 0 0 0.2 0.2 {}
T {matched to MA} 700 -460 0 0 0.2 0.2 {}
T {60 pF, 17 times the switch gate} 960 -460 0 0 0.2 0.2 {}
T {10k, limits the refresh surge when an early end drags cs down} 1220 -460 0 0 0.2 0.2 {}
T {refresh diode, blocks once the pins lift bst above VS} 1480 -460 0 0 0.2 0.2 {}
T {weak, so the stack can pull a down} 1740 -460 0 0 0.2 0.2 {}
T {weak, so the stack can pull ab down} 2000 -460 0 0 0.2 0.2 {}
T {holds the pulled side at cs while the stack sinks} 2260 -460 0 0 0.2 0.2 {}
T {matched to MNA} 2520 -460 0 0 0.2 0.2 {}
T {power up with the switch off} 2780 -460 0 0 0.2 0.2 {}
T {power up with the switch off} 440 -240 0 0 0.2 0.2 {}
T {cascode, keeps bst off the switched device} 700 -240 0 0 0.2 0.2 {}
T {100k, slows the input edge to about a nanosecond} 960 -240 0 0 0.2 0.2 {}
T {switched by PULSE, a few uA} 1220 -240 0 0 0.2 0.2 {}
T {cascode, matched to MNA2} 1480 -240 0 0 0.2 0.2 {}
T {switched by the inverse of PULSE} 1740 -240 0 0 0.2 0.2 {}
T {hv, PULSE inverse for the reset side} 2000 -240 0 0 0.2 0.2 {}
T {first floating stage} 2520 -240 0 0 0.2 0.2 {}
T {tapers up to the driver} 440 -20 0 0 0.2 0.2 {}
T {charges the 3.5 pF switch gate from CB} 960 -20 0 0 0.2 0.2 {}
T {shorts the gate to cs when off} 1220 -20 0 0 0.2 0.2 {}
T {catch diode, LX below ground after an early end} 1480 -20 0 0 0.2 0.2 {}
T {catch diode, LX above VS} 1740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 40 0 0 {name=MCS l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 10 0 1 {name=l95 lab=cs}
C {lab_pin.sym} 1940 40 0 0 {name=l96 lab=cs}
C {lab_pin.sym} 1980 70 0 1 {name=l97 lab=GND}
C {lab_pin.sym} 1980 40 0 1 {name=l98 lab=GND}
T {keeps cs from floating while the switch is off; long, so it passes only a few uA (hand estimate) when cs rides up in a flip} 2000 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2260 40 0 0 {name=RPA w=0.5e-6 l=80e-6 b=45 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 2260 10 0 1 {name=l99 lab=bst}
C {lab_pin.sym} 2260 70 0 1 {name=l100 lab=a}
T {10 MOhm, holds the latch off while its supply is below a threshold} 2300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2520 40 0 0 {name=RPB w=0.5e-6 l=80e-6 b=45 m=1 model=rhigh body=GND spiceprefix=X}
C {lab_pin.sym} 2520 10 0 1 {name=l102 lab=ab}
C {lab_pin.sym} 2520 70 0 1 {name=l103 lab=cs}
T {matched to RPA} 2560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 40 0 0 {name=MNBH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 10 0 1 {name=l105 lab=nb}
C {lab_pin.sym} 2760 40 0 0 {name=l106 lab=HOLD}
C {lab_pin.sym} 2800 70 0 1 {name=l107 lab=GND}
C {lab_pin.sym} 2800 40 0 1 {name=l108 lab=GND}
T {reset from HOLD while VDD is not good, since pulse_b needs VDD} 2840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3040 40 0 0 {name=CSN model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 3040 10 0 1 {name=l109 lab=LX}
C {lab_pin.sym} 3040 70 0 1 {name=l110 lab=snub}
T {LX snubber, about 8 pF: the pulse ends with up to a few mA left in the inductor, and LX then rang with the pins' few pF at about 4 MHz for tens of us; it costs under 0.1 uW} 3080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 40 0 0 {name=RSN w=0.5u l=19.5u model=rppd body=GND spiceprefix=X b=1 m=1}
C {lab_pin.sym} 3300 10 0 1 {name=l111 lab=snub}
C {lab_pin.sym} 3300 70 0 1 {name=l112 lab=GND}
T {about 20 kOhm, near the square root of L over the pin's own capacitance, so the ring dies in one cycle} 3340 -20 0 0 0.2 0.2 {}
