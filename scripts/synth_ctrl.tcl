# Controller synthesis
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build

puts "reading the controller"
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top sar_ctrl $root/rtl/sar_ctrl.sv

puts "synthesising"
synth -top sar_ctrl -flatten

# Map onto kit cells
# Scan flip-flops are kept out, so that every register is a plain
# reset flip-flop and the set-type resets get inverters.
dfflibmap -liberty $liberty -dont_use sg13g2_sdf*
abc -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_dlygate* -dont_use sg13g2_*_16
opt_clean -purge

# Tie constants
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
opt_clean -purge
check -assert

puts "writing netlists"
tee -o $out/ctl/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/sar_ctrl_gates.v
