* divider that prints its figures and then quits with status 3
v1 in 0 1.8
r1 in mid 1k
r2 mid 0 1k
.control
op
let vmid = v(mid)
print vmid
echo nonce = @NONCE@
quit 3
.endc
.end
