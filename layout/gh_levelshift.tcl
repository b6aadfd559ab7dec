# gh_levelshift: VDD to VS level shifter with power-up bias caps
source [file join [file dirname [info script]] draw.tcl]

load gh_levelshift
select top cell

# input inverter, matched pull-downs as M1 M2 M2 M1, hold, output drivers
draw::device MIIN   sg13_hv_nmos 0.0 0.0 w 0.5 l 0.45 nf 1 guard 1
draw::device M1_a   sg13_hv_nmos 5.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device M2_a   sg13_hv_nmos 10.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device M2_b   sg13_hv_nmos 15.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device M1_b   sg13_hv_nmos 20.0 0.0 w 1 l 0.45 nf 1 guard 1
draw::device MHY    sg13_hv_nmos 25.0 0.0 w 1 l 1 nf 1 guard 1
draw::device MION   sg13_hv_nmos 30.0 0.0 w 2 l 0.45 nf 1 guard 1
draw::device MIOBN  sg13_hv_nmos 35.0 0.0 w 2 l 0.45 nf 1 guard 1

# MIIP sits in its own VDD well, the rest share VS
draw::device MIIP   sg13_hv_pmos 42.0 0.0 w 1 l 0.4 nf 1 guard 1
draw::device MPX    sg13_hv_pmos 50.0 0.0 w 1 l 1 nf 1 guard 1
draw::device MPY    sg13_hv_pmos 57.0 0.0 w 0.5 l 2 nf 1 guard 1
draw::device MIOP   sg13_hv_pmos 65.0 0.0 w 4 l 0.4 nf 1 guard 1
draw::device MIOBP  sg13_hv_pmos 72.0 0.0 w 4 l 0.4 nf 1 guard 1

draw::device CX cap_cmim 80.0 0.0 w 6 l 6
draw::device CY cap_cmim 92.0 0.0 w 6 l 6

# connections
foreach {net side name term} {
    IN   high MIIP G    IN   high MIIN G    IN   high M1_a G   IN   high M1_b G
    VDD  low  MIIP S    VDD  low  MIIP B
    in_b low  MIIP D    in_b low  MIIN D    in_b high M2_a G   in_b high M2_b G
    GND  low  MIIN S    GND  low  MIIN B    GND  low  M1_a S   GND  low  M1_a B
    GND  low  M2_a S    GND  low  M2_a B    GND  low  M2_b S   GND  low  M2_b B
    GND  low  M1_b S    GND  low  M1_b B    GND  low  MHY S    GND  low  MHY B
    GND  low  MION S    GND  low  MION B    GND  low  MIOBN S  GND  low  MIOBN B
    GND  low  CY C2
    x    low  M1_a D    x    low  M1_b D    x    low  MPX D    x    high MPY G
    x    high MIOP G    x    high MION G    x    low  CX C2
    y    low  M2_a D    y    low  M2_b D    y    low  MPY D    y    high MPX G
    y    high MIOBP G   y    high MIOBN G   y    low  MHY D    y    high CY C1
    VS   low  MPX S     VS   low  MPX B     VS   low  MPY S    VS   low  MPY B
    VS   low  MIOP S    VS   low  MIOP B    VS   low  MIOBP S  VS   low  MIOBP B
    VS   high CX C1
    OUT  low  MIOP D    OUT  low  MION D
    OUT_B low MIOBP D   OUT_B low MIOBN D
    HOLD high MHY G
} {
    draw::connect $net $side $name $term
}

draw::wire {GND VS VDD in_b x y OUT OUT_B} {IN in_b x y VS HOLD} \
    {IN VDD VS GND OUT OUT_B HOLD}
