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
# LINKOFF's gate is mapped on its own, so that it stays an OR of RDY and MODE2 and cannot fall before MODE2.
# Mapped together, ABC takes it from the MODE2 registers in one AND-OR cell that races MODE2's AND.
abc -liberty $liberty w:linkoff %ci1 %n
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr $out/ctrl.v
