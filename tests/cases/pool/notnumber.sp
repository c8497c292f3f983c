* divider whose figure is printed as a word
v1 in 0 1.8
r1 in mid 1k
r2 mid 0 1k
.control
op
echo vmid = high
echo nonce = @NONCE@
.endc
.end
