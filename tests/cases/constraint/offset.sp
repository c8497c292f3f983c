* whetau stimulus offset testbench
vrel ref 0 pwl(0 0 1n 0)
vpin d 0 pwl(0 0 1n 0)
rref ref 0 1k
rd d 0 1k

.control
echo nonce = @NONCE@
let vdd = 1.8
let tstore = 1e-10
let tfast = 2e-11
let tmove = 4.5e-10
let rd = 1.6666666666666667e-11
let dstore = 0
let dprior = 0
let dfrom = 0
let dto = 1
let dir = -1
let tready = 9.0000000000000002e-10
let lead = 0
let rclk = 1.6666666666666667e-11
let span = 6.0000000000000005e-10
let clo = 0
let chi = vdd
let x = @OFFSET@
let pwclk = vector(14)
let pwd = vector(10)
let r_lead = 0
let tedge = 0
@STIMULUS@
tran 1e-12 3e-9
meas tran m_lead trig v(d) val=0.9 rise=1 targ v(ref) val=0.9 rise=2
let r_lead = m_lead
destroy all
set numdgt=17
print r_lead
.endc
.end
