# Sequencer synthesis to sg13g2 cells
yosys -import
set liberty $::env(LIBERTY)

# Read and elaborate
read_liberty -lib $liberty
read_verilog -sv rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

# Map to the kit's cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Buffer ports that are wired straight to other ports, so every port has its own net
insbuf -buf sg13g2_buf_2 A X
opt_clean -purge
check -assert
stat -liberty $liberty
write_json build/sequencer/sequencer.json
write_verilog -noattr build/sequencer/sequencer.v
