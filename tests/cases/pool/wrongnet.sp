* resistor divider measured on a net that does not exist
v1 in 0 pwl(0 0 1n 1.8)
r1 in mid 1k
r2 mid 0 1k
.control
tran 10p 2n
meas tran vmid find v(mid) at=1.5n
meas tran tnet when v(nosuchnet)=0.45 rise=1
echo nonce = @NONCE@
.endc
.end
