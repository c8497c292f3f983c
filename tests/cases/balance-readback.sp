* whetau tau balance read back through two jobs
vclk clk 0 pwl(0 0 1n 0)
vdata d 0 pwl(0 0 1n 0)
rclk clk 0 1k
rdata d 0 1k

.control
set numdgt=17
echo nonce = @NONCE@
let vdd = 1.8
let ready = 6.8e-10
let settle = 2e-9
let dstore = 0
let dfrom = 0
let dto = 1
let lo = @LO@
let hi = @HI@
let x = (lo + hi) / 2
@STIMULUS@
op
setplot const
let balance = x
let edge = tdata
print balance
print edge
echo rounded = $&balance
.endc
.end
