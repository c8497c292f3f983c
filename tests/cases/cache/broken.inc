* names a file that does not exist
.include "nothere.inc"
