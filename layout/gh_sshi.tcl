# gh_sshi: SSHI switch pair, floating gate driver and bootstrap capacitor
source [file join [file dirname [info script]] draw.tcl]

load gh_sshi
select top cell

# switch pair as MA MB MB MA, then the catch diodes (w is per finger)
draw::device MA_a  sg13_hv_nmos 0.0 0.0 w 10 l 0.45 nf 50 guard 1
draw::device MB_a  sg13_hv_nmos 47.0 0.0 w 10 l 0.45 nf 50 guard 1
draw::device MB_b  sg13_hv_nmos 94.0 0.0 w 10 l 0.45 nf 50 guard 1
draw::device MA_b  sg13_hv_nmos 141.0 0.0 w 10 l 0.45 nf 50 guard 1
draw::device MCL   sg13_hv_nmos 190.0 0.0 w 10 l 0.45 nf 40 guard 1
draw::device MCH   sg13_hv_pmos 232.0 0.0 w 10 l 0.4 nf 40 guard 1

# driver NMOS, the matched pairs as A B B A
draw::device MNA_a  sg13_hv_nmos 272.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device MNB_a  sg13_hv_nmos 277.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device MNB_b  sg13_hv_nmos 282.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device MNA_b  sg13_hv_nmos 287.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device MNA2_a sg13_hv_nmos 292.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device MNB2_a sg13_hv_nmos 297.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device MNB2_b sg13_hv_nmos 302.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device MNA2_b sg13_hv_nmos 307.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device MNA1  sg13_hv_nmos 312.0 0.0 w 2 l 0.45 nf 1 guard 1
draw::device MNB1  sg13_hv_nmos 317.0 0.0 w 2 l 0.45 nf 1 guard 1
draw::device MIPBN sg13_hv_nmos 322.0 0.0 w 0.5 l 0.45 nf 1 guard 1
draw::device MIF1N sg13_hv_nmos 327.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device MIF2N sg13_hv_nmos 332.0 0.0 w 5 l 0.45 nf 1 guard 1
draw::device MPD   sg13_hv_nmos 337.0 0.0 w 10 l 0.45 nf 3 guard 1

# driver PMOS in bst wells, MIPBP in its own VDD well
draw::device MPU   sg13_hv_pmos 346.0 0.0 w 10 l 0.4 nf 6 guard 1
draw::device MR    sg13_hv_pmos 357.0 0.0 w 10 l 0.4 nf 1 guard 1
draw::device MPA   sg13_hv_pmos 364.0 0.0 w 0.5 l 2 nf 1 guard 1
draw::device MPB   sg13_hv_pmos 372.0 0.0 w 0.5 l 2 nf 1 guard 1
draw::device MIF1P sg13_hv_pmos 380.0 0.0 w 2 l 0.4 nf 1 guard 1
draw::device MIF2P sg13_hv_pmos 386.0 0.0 w 10 l 0.4 nf 1 guard 1
draw::device MIPBP sg13_hv_pmos 394.0 0.0 w 1 l 0.4 nf 1 guard 1

# refresh resistor, then the 100k input resistor as ten 19.5 um segments in series
draw::device RR rppd 402.0 0.0 w 0.5 l 19.5 bar 0 guard 0
draw::resistor_chain RP rppd 406.0 2.0 10 19.5

draw::device CA  cap_cmim 430.0 0.0 w 6 l 6
draw::device CAB cap_cmim 442.0 0.0 w 6 l 6

# cs pull-down, diode connected
draw::device MCS sg13_hv_nmos 454.0 0.0 w 0.5 l 20 nf 1 guard 1

# latch off-state pulls, 10 MOhm each as 46 segments of 80 um
draw::resistor_chain RPA rhigh 492.0 2.0 46 80
draw::resistor_chain RPB rhigh 586.0 2.0 46 80

# reset from HOLD while VDD is not good
draw::device MNBH sg13_hv_nmos 684.0 0.0 w 1 l 0.45 nf 1 guard 1

# LX snubber resistor, two 19.5 um segments
draw::resistor_chain RSN rppd 690.0 2.0 2 19.5

# connections
foreach {net side name term} {
    LX   low  MA_a D    LX   low  MA_b D    LX   low  MCL S     LX   low  MCH S
    VN   low  MB_a D    VN   low  MB_b D
    cs   low  MA_a S    cs   low  MA_b S    cs   low  MB_a S    cs   low  MB_b S
    g    high MA_a G    g    high MA_b G    g    high MB_a G    g    high MB_b G
    GND  low  MA_a B    GND  low  MA_b B    GND  low  MB_a B    GND  low  MB_b B
    GND  low  MCL D     GND  high MCL G     GND  low  MCL B
    VS   low  MCH D     VS   high MCH G     VS   low  MCH B
    a    low  MNA_a D   ab   high MNA_a G   cs   low  MNA_a S   GND  low  MNA_a B
    ab   low  MNB_a D   a    high MNB_a G   cs   low  MNB_a S   GND  low  MNB_a B
    a    low  MNA2_a D  VS   high MNA2_a G  na   low  MNA2_a S  GND  low  MNA2_a B
    ab   low  MNB2_a D  VS   high MNB2_a G  nb   low  MNB2_a S  GND  low  MNB2_a B
    a    low  MNA_b D   ab   high MNA_b G   cs   low  MNA_b S   GND  low  MNA_b B
    ab   low  MNB_b D   a    high MNB_b G   cs   low  MNB_b S   GND  low  MNB_b B
    a    low  MNA2_b D  VS   high MNA2_b G  na   low  MNA2_b S  GND  low  MNA2_b B
    ab   low  MNB2_b D  VS   high MNB2_b G  nb   low  MNB2_b S  GND  low  MNB2_b B
    na   low  MNA1 D    pulse_in high MNA1 G GND low  MNA1 S    GND  low  MNA1 B
    nb   low  MNB1 D    pulse_b high MNB1 G GND  low  MNB1 S    GND  low  MNB1 B
    pulse_b low MIPBN D pulse_in high MIPBN G GND low MIPBN S   GND  low  MIPBN B
    x    low  MIF1N D   a    high MIF1N G   cs   low  MIF1N S   GND  low  MIF1N B
    y    low  MIF2N D   x    high MIF2N G   cs   low  MIF2N S   GND  low  MIF2N B
    g    low  MPD D     y    high MPD G     cs   low  MPD S     GND  low  MPD B
    g    low  MPU D     y    high MPU G     bst  low  MPU S     bst  low  MPU B
    bst  low  MR D      bst  high MR G      vr   low  MR S      bst  low  MR B
    a    low  MPA D     ab   high MPA G     bst  low  MPA S     bst  low  MPA B
    ab   low  MPB D     a    high MPB G     bst  low  MPB S     bst  low  MPB B
    x    low  MIF1P D   a    high MIF1P G   bst  low  MIF1P S   bst  low  MIF1P B
    y    low  MIF2P D   x    high MIF2P G   bst  low  MIF2P S   bst  low  MIF2P B
    pulse_b low MIPBP D pulse_in high MIPBP G VDD low MIPBP S   VDD  low  MIPBP B
    nb   low  MNBH D    HOLD high MNBH G    GND  low  MNBH S    GND  low  MNBH B
    VS   high RR R1     vr   low  RR R2
    PULSE high RP_0 R1  pulse_in high RP_9 R1
    bst  high CA C1     a    low  CA C2
    ab   high CAB C1    cs   low  CAB C2
    cs   low  MCS D     cs   high MCS G     GND  low  MCS S     GND  low  MCS B
    bst  high RPA_0 R1  a    high RPA_45 R1  ab   high RPB_0 R1  cs   high RPB_45 R1
    snub high RSN_0 R1  GND  high RSN_1 R1
} {
    draw::connect $net $side $name $term
}

# flip current paths (LX, VN, cs) 12 um wide, supplies 6 um; the upper
# tracks pass over the resistors in Metal3
set resistors {RR}
for {set k 0} {$k < 10} {incr k} { lappend resistors RP_$k }
for {set k 0} {$k < 46} {incr k} { lappend resistors RPA_$k RPB_$k }
lappend resistors RSN_0 RSN_1
draw::wire {GND cs LX VN VS bst g vr VDD a ab na nb pulse_b x y snub} \
    {g a ab x y VS GND bst pulse_in pulse_b PULSE cs HOLD snub} \
    {LX VN PULSE VDD VS GND HOLD} \
    {LX 12.0 VN 12.0 cs 12.0 GND 6.0 VS 6.0 bst 2.0 g 2.0} $resistors

# bootstrap capacitor: 64 units of 25 um, 40000 um2 in all; the LX snubber's 9 units beside it
draw::cap_array CB 0.0 [expr {[draw::low_edge] - 6.0}] 8 8 25 bst cs
draw::cap_array CSN 224.0 [expr {[draw::low_edge] - 6.0}] 3 3 25 LX snub
