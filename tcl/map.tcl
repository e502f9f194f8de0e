# Yosys mapping of one design onto one Liberty library, run by `fogline check-map`
yosys -import

set liberty $::env(FOGLINE_LIBERTY)
set design $::env(FOGLINE_DESIGN)
set top $::env(FOGLINE_TOP)

# read
read_liberty -lib $liberty
read_verilog $design

# generic gates and registers
# synth's own ABC run is left out, as abc below maps the same logic again.
synth -top $top -flatten -noabc
stat

# flip-flops, then logic
dfflibmap -liberty $liberty
# ABC's default script less scorr. The flip-flops stay outside ABC, so scorr
# only reports that the network is combinational, changes nothing, and would
# fail the check on that message.
abc -liberty $liberty -script "+strash;&get,-n;&fraig,-x;&put;dc2;dretime;strash;&get,-n;&dch,-f;&nf;&put"
opt_clean

# every cell left, by type
stat -liberty $liberty

# mapped netlist, when asked for
if {[info exists ::env(FOGLINE_MAPPED)]} {
    write_verilog -noattr -noexpr $::env(FOGLINE_MAPPED)
}
