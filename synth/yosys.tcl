set liberty $::env(WHETAU_LIBERTY)
set kit_liberty $::env(WHETAU_KIT_LIBERTY)
set source $::env(WHETAU_SOURCE)
set netlist $::env(WHETAU_NETLIST)
set top $::env(WHETAU_TOP)

# READ
yosys read_liberty -lib $liberty
yosys read_slang $source --top $top

# MAP
yosys synth -top $top -flatten

# Only exact matches are mapped, so a flop whose Liberty function differs from the design's (a
# clear of the other polarity, say) stays unmapped instead of gaining an inverter.
yosys dfflibmap -map-only -liberty $liberty

# The lpflow cells need supplies of their own, so abc may not use them.
yosys abc -liberty $kit_liberty -dont_use *lpflow*
yosys opt_clean

# WRITE
yosys stat
yosys write_verilog -noattr -noexpr $netlist
