yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SEQUENCER_BUILD)

read_liberty -lib $lib
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer
synth -top sequencer -flatten

# map
dfflibmap -liberty $lib
abc -liberty $lib -D 3125
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# report and write
tee -o $out/sequencer_synth_stat.txt stat -liberty $lib
check -assert
write_verilog -noattr -noexpr $out/sequencer_gates.v
write_json $out/sequencer_gates.json
