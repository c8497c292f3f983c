* divider top half
r1 in mid 1k
.include "sub/nested.inc"
