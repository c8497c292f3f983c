* PWL step into an RC
v1 in 0 pwl(0 0 100p 0 110p 1.8)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
meas tran tcross when v(out)=0.9 rise=1
let vend = v(out)[length(v(out))-1]
print vend
echo nonce = @NONCE@
.endc
.end
