* resistor divider with an integration method ngspice does not have
.param rtop=1k rbot=1k
v1 in 0 pwl(0 0 1n 1.8)
r1 in mid {rtop}
r2 mid 0 {rbot}
.option method=foo
.control
tran 10p 2n
meas tran vmid find v(mid) at=1.5n
meas tran tmid when v(mid)=0.45 rise=1
echo nonce = @NONCE@
.endc
.end
