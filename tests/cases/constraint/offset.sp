* whetau stimulus offset testbench
vref ref 0 pwl(0 0 1n 0)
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
let tclk = 2.0000000000000000e-09
let x = @OFFSET@
let pwd = vector(10)
let r_lead = 0
let tedge = 0
@STIMULUS@
let pwr = vector(6)
let pwr[0] = 0
let pwr[1] = 0
let pwr[2] = tclk - rd / 2
let pwr[3] = 0
let pwr[4] = tclk + rd / 2
let pwr[5] = vdd
alter @vref[pwl] = pwr
tran 1e-12 3e-9
meas tran m_lead trig v(d) val=0.9 rise=1 targ v(ref) val=0.9 rise=1
let r_lead = m_lead
destroy all
set numdgt=17
print r_lead
.endc
.end
