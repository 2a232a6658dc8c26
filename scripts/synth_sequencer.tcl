# Sequencer synthesis to sky130_fd_sc_hd

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {[info exists ::env(SEQUENCER_BUILD)]} {
    set build $::env(SEQUENCER_BUILD)
} else {
    set build $root/build/sequencer
}
file mkdir $build

# Read the design and the cell library
read_slang $root/rtl/sequencer.sv --top sequencer
read_liberty -lib $liberty

# Synthesise
synth -top sequencer -flatten
check -assert

# Map to the standard cells
# The lpflow cells carry extra power pins, so they are kept out of the mapping.
# opt_merge shares the reset inverters that dfflibmap adds for every flip-flop.
dfflibmap -liberty $liberty -dont_use *lpflow*
opt_merge
abc -liberty $liberty -dont_use *lpflow*
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert -mapped

# Report and write
stat -liberty $liberty
write_json $build/sequencer.json
write_verilog -noattr $build/sequencer.v
