* two sections, each with its own include
.lib tt
.include tt.inc
.endl tt

.lib ff
.include ff.inc
.endl ff
