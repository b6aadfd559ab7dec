# gh_bridge: diode bridge, mode switches, mode-1 links and the two micro-pumps
source [file join [file dirname [info script]] draw.tcl]

load gh_bridge
select top cell

# bridge diodes (w is per finger)
draw::device MD1 sg13_hv_nmos 0.0 0.0 w 9 l 0.45 nf 150 guard 1
draw::device MD2 sg13_hv_pmos 131.0 0.0 w 10 l 0.4 nf 120 guard 1
draw::device MD3 sg13_hv_pmos 230.0 0.0 w 10 l 0.4 nf 120 guard 1
draw::device MD4 sg13_hv_pmos 329.0 0.0 w 10 l 0.4 nf 120 guard 1

# links and mode switches
draw::device MKG  sg13_hv_nmos 428.0 0.0 w 10 l 0.45 nf 4 guard 1
draw::device MKM  sg13_hv_pmos 436.0 0.0 w 10 l 0.4 nf 4 guard 1
draw::device MKC1 sg13_hv_pmos 445.0 0.0 w 10 l 0.4 nf 6 guard 1
draw::device MKC2 sg13_hv_pmos 455.0 0.0 w 10 l 0.4 nf 6 guard 1
draw::device MSP  sg13_hv_pmos 465.0 0.0 w 10 l 0.4 nf 10 guard 1
draw::device MSN  sg13_hv_pmos 478.0 0.0 w 10 l 0.4 nf 10 guard 1
draw::device MSO  sg13_hv_pmos 491.0 0.0 w 10 l 0.4 nf 10 guard 1
draw::device MSB  sg13_hv_pmos 504.0 0.0 w 10 l 0.4 nf 2 guard 1
draw::device MSNN sg13_hv_nmos 511.0 0.0 w 10 l 0.45 nf 5 guard 1
draw::device MSG  sg13_hv_nmos 520.0 0.0 w 10 l 0.45 nf 5 guard 1

# gate pull-downs, pump diodes and the VBOOT keeper
draw::device MPDN sg13_hv_nmos 529.0 0.0 w 1 l 1 nf 1 guard 1
draw::device MPDO sg13_hv_nmos 534.0 0.0 w 1 l 1 nf 1 guard 1
draw::device MPDB sg13_hv_nmos 539.0 0.0 w 1 l 1 nf 1 guard 1
draw::device MBP1 sg13_hv_nmos 544.0 0.0 w 2 l 0.45 nf 1 guard 1
draw::device MBN1 sg13_hv_nmos 549.0 0.0 w 2 l 0.45 nf 1 guard 1
draw::device MBK1 sg13_hv_nmos 554.0 0.0 w 0.5 l 2 nf 1 guard 1
draw::device MBK2 sg13_hv_nmos 560.0 0.0 w 0.5 l 2 nf 1 guard 1
draw::device MBK3 sg13_hv_nmos 566.0 0.0 w 0.5 l 2 nf 1 guard 1
draw::device MBC  sg13_hv_nmos 572.0 0.0 w 1 l 1 nf 1 guard 1
draw::device MWN  sg13_hv_nmos 577.0 0.0 w 1 l 1 nf 1 guard 1

# gate pull-ups and the VNEG pump, each PMOS in its own well
draw::device MKCG sg13_hv_pmos 584.0 0.0 w 0.5 l 4 nf 1 guard 1
draw::device MPUP sg13_hv_pmos 593.0 0.0 w 0.5 l 4 nf 1 guard 1
draw::device MPUN sg13_hv_pmos 602.0 0.0 w 0.5 l 4 nf 1 guard 1
draw::device MPUO sg13_hv_pmos 611.0 0.0 w 0.5 l 4 nf 1 guard 1
draw::device MPUB sg13_hv_pmos 620.0 0.0 w 0.5 l 4 nf 1 guard 1
draw::device MCP  sg13_hv_pmos 629.0 0.0 w 1 l 1 nf 1 guard 1
draw::device MBP2 sg13_hv_pmos 636.0 0.0 w 2 l 0.4 nf 1 guard 1
draw::device MBN2 sg13_hv_pmos 643.0 0.0 w 2 l 0.4 nf 1 guard 1
draw::device MNP1 sg13_hv_pmos 650.0 0.0 w 2 l 0.4 nf 1 guard 1
draw::device MNP2 sg13_hv_pmos 657.0 0.0 w 2 l 0.4 nf 1 guard 1
draw::device MNK1 sg13_hv_pmos 664.0 0.0 w 0.5 l 2 nf 1 guard 1
draw::device MNK2 sg13_hv_pmos 672.0 0.0 w 0.5 l 2 nf 1 guard 1
draw::device MWP  sg13_hv_pmos 680.0 0.0 w 1 l 1 nf 1 guard 1
draw::device MNC  sg13_hv_pmos 687.0 0.0 w 1 l 1 nf 1 guard 1

# K_C gate resistor: 21 segments of 80 um in series
draw::resistor_chain RKC rhigh 695.0 2.0 21 80

# connections
foreach {net side name term} {
    GND low MD1 D   GND high MD1 G  X low MD1 S     GND low MD1 B
    M low MD2 D     M high MD2 G    X low MD2 S     M low MD2 B
    y low MD3 D     y high MD3 G    R low MD3 S     y low MD3 B
    VS low MD4 D    VS high MD4 G   y low MD4 S     VS low MD4 B
    VN low MKG D    VBOOT high MKG G GND low MKG S  GND low MKG B
    R low MKM D     VNEG high MKM G M low MKM S     M low MKM B
    YB low MKC1 D   gc high MKC1 G  cs low MKC1 S   cs low MKC1 B
    y low MKC2 D    gc high MKC2 G  cs low MKC2 S   cs low MKC2 B
    VP low MSP D    gp high MSP G   X low MSP S     X low MSP B
    VN low MSN D    gn high MSN G   y low MSN S     y low MSN B
    y low MSNN D    MODE2 high MSNN G VN low MSNN S GND low MSNN B
    M low MSO D     go high MSO G   VS low MSO S    VS low MSO B
    R low MSG D     MODE2 high MSG G GND low MSG S  GND low MSG B
    X low MSB D     gb high MSB G   YB low MSB S    YB low MSB B
    gn low MPDN D   MODE2 high MPDN G GND low MPDN S GND low MPDN B
    go low MPDO D   MODE2 high MPDO G GND low MPDO S GND low MPDO B
    gb low MPDB D   MODE2 high MPDB G GND low MPDB S GND low MPDB B
    GND low MBP1 D  GND high MBP1 G bp low MBP1 S   GND low MBP1 B
    GND low MBN1 D  GND high MBN1 G bn low MBN1 S   GND low MBN1 B
    VBOOT low MBK1 D VBOOT high MBK1 G bk1 low MBK1 S GND low MBK1 B
    bk1 low MBK2 D  bk1 high MBK2 G bk2 low MBK2 S  GND low MBK2 B
    bk2 low MBK3 D  bk2 high MBK3 G GND low MBK3 S  GND low MBK3 B
    VBOOT low MBC D LINKOFF high MBC G GND low MBC S GND low MBC B
    wl low MWN D    VBOOT high MWN G GND low MWN S  GND low MWN B
    gc low MKCG D   LINKOFF_B high MKCG G cs low MKCG S cs low MKCG B
    gp low MPUP D   MODE2 high MPUP G X low MPUP S  X low MPUP B
    gn low MPUN D   MODE2 high MPUN G y low MPUN S  y low MPUN B
    go low MPUO D   MODE2 high MPUO G VS low MPUO S VS low MPUO B
    gb low MPUB D   MODE2 high MPUB G YB low MPUB S YB low MPUB B
    MODE2_B low MCP D MODE2_B high MCP G gp low MCP S MODE2_B low MCP B
    VBOOT low MBP2 D VBOOT high MBP2 G bp low MBP2 S VBOOT low MBP2 B
    VBOOT low MBN2 D VBOOT high MBN2 G bn low MBN2 S VBOOT low MBN2 B
    wl low MNP1 D   wl high MNP1 G  na low MNP1 S   wl low MNP1 B
    na low MNP2 D   na high MNP2 G  VNEG low MNP2 S wl low MNP2 B
    nk low MNK1 D   nk high MNK1 G  GND low MNK1 S  wl low MNK1 B
    VNEG low MNK2 D VNEG high MNK2 G nk low MNK2 S  wl low MNK2 B
    wl low MWP D    LINKOFF_B high MWP G VS low MWP S VS low MWP B
    VNEG low MNC D  LINKOFF_B high MNC G VS low MNC S VS low MNC B
    VNEG high RKC_0 R1  gc low RKC_20 R2
} {
    draw::connect $net $side $name $term
}

# pin and storage currents on 4 um tracks; the upper tracks end before the
# resistor, so only VNEG's crosses its first segment
set resistor {}
for {set k 0} {$k < 21} {incr k} { lappend resistor RKC_$k }
draw::wire {GND X M R y VS VP VN YB cs VBOOT VNEG gp gn go gb bp bn bk1 bk2 wl na nk gc MODE2_B} \
    {GND M y VS VBOOT VNEG gc gp gn go gb MODE2 MODE2_B LINKOFF LINKOFF_B bk1 bk2 wl na nk} \
    {VP VN X YB M R VS GND MODE2 MODE2_B LINKOFF LINKOFF_B} \
    {GND 4.0 X 4.0 M 4.0 R 4.0 y 4.0 VS 4.0 VP 4.0 VN 4.0 YB 4.0} $resistor

# pump and gate capacitors in MIM arrays below the tracks
set top [expr {[draw::low_edge] - 6.0}]
draw::cap_array CGP 0.0 $top 2 2 22.5 VP gp
draw::cap_array CBP 60.0 $top 2 2 20 VP bp
draw::cap_array CBN 110.0 $top 2 2 20 VN bn
draw::cap_array CNP 160.0 $top 2 2 20 VP na
draw::cap_array CBH 210.0 $top 1 1 26 VBOOT GND
draw::cap_array CNH 245.0 $top 2 2 26 GND VNEG
