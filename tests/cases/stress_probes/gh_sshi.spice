** one device with every terminal on its own node, for the stress probe tests
.subckt gh_sshi A B C
*.PININFO A:B B:B C:B
XM1 A B n1 C sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XR1 n1 C C rppd w=0.5u l=1u m=1 b=0
.ends
