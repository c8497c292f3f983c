* divider that echoes a fixed nonce
* the job nonce @NONCE@ is left in this comment only
v1 in 0 1.8
r1 in mid 1k
r2 mid 0 1k
.control
op
let vmid = v(mid)
print vmid
echo nonce = 0123456789abcdef
.endc
.end
