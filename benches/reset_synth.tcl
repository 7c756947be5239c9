yosys -import

lassign $argv source netlist
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_verilog -sv $source
synth -top mintx_mod
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# kit cells only
select -assert-none {t:$*}
tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr $netlist
