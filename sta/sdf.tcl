# READ AND LINK
read_liberty $liberty
if {$kit_liberty ne ""} {
    read_liberty $kit_liberty
}
read_verilog $netlist
link_design $top

# SDF
read_sdf $sdf

# ANNOTATION
# Once a report has listed annotated arcs, OpenSTA 3.1 lists no unannotated ones in later
# reports, so only the unannotated arcs are listed.
puts "@@ delay"
report_annotated_delay -report_unannotated
puts "@@ check"
report_annotated_check -report_unannotated
puts "@@ end"
