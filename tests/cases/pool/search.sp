* resistor divider with a crossing that is never reached
v1 in 0 pwl(0 0 1n 1.8)
r1 in mid 1k
r2 mid 0 1k
.control
tran 10p 2n
meas tran vmid find v(mid) at=1.5n
meas tran tq when v(mid)=1.5 rise=1
echo nonce = @NONCE@
.endc
.end
