* two-finger and swapped-finger devices as Magic writes them
.subckt cell a b g s vs
X0 a g s s sg13_hv_nmos w=10u l=0.45u ad=3.4p pd=20.68u as=3.4p ps=20.68u
X1 s g a s sg13_hv_nmos w=10u l=0.45u ad=3.4p pd=20.68u as=3.4p ps=20.68u
X2 a g s s sg13_hv_nmos w=10u l=0.45u ad=3.4p pd=20.68u as=3.4p ps=20.68u
X3 b g vs vs sg13_hv_pmos w=10u l=0.4u ad=1.9p pd=10.38u as=3.4p ps=20.68u
X4 vs g b vs sg13_hv_pmos w=10u l=0.4u ad=1.9p pd=10.38u as=3.4p ps=20.68u
X5 b g vs vs sg13_hv_pmos w=10u l=0.4u m=2
X6 b g vs vs sg13_hv_pmos w=10u l=0.4u m=2
R0 a b 1k
.ends
