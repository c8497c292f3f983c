# READ AND LINK
source [file join [file dirname [info script]] read.tcl]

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
