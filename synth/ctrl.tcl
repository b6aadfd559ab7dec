# Synthesis of the controller to sg13g2 standard cells: yosys -c synth/ctrl.tcl

yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth
file mkdir $out

read_verilog -sv rtl/ctrl.sv
read_liberty -lib $liberty
hierarchy -check -top ctrl
synth -top ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr $out/ctrl.v
