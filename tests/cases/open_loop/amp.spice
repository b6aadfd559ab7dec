* a follower amplifier and a second cell that uses the same names
.subckt amp in out vdd gnd
XM1 d fb tail gnd sg13_hv_nmos w=4u l=1u ng=1 m=1
XM2 out in tail gnd sg13_hv_nmos w=4u l=1u ng=1 m=1
XM3 d d vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XM4 out d vdd vdd sg13_hv_pmos
+ w=2u l=1u ng=1 m=1
XR1 out fb gnd rhigh w=0.5e-6 l=50e-6 m=1 b=9
XC1 fb gnd cparasitic C=5f
XM5 tail bias gnd gnd sg13_hv_nmos w=2u l=8u ng=1 m=1
.ends amp

.subckt other a b
XM1 a fb b b sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
