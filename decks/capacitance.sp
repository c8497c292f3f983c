* whetau pin capacitance @CELL@ @PIN@ at @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option @OPTIONS@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
vpin @NET@ 0 pwl(0 0 1n 0)
@SIDE@
@INSTANCE@
@OUTPUT_LOAD@

.control
set num_threads=1
echo nonce = @NONCE@

* INPUTS
let vdd = @VDD@
let tmax = @TMAX@
let ramp = @RAMP@
let settle = @SETTLE@

* charge is integrated over the ramp and the settling after it, so the current that charges
* internal nodes through the pin's gates is counted once
let t1 = 2e-10
let t2 = t1 + ramp + settle
let tend = t2 + ramp + settle
let r_rise = 0
let r_fall = 0
let a1 = 0
let b1 = 0
let a2 = 0
let b2 = 0
let pw = vector(8)
let pw[0] = 0
let pw[1] = 0
let pw[2] = t1
let pw[3] = 0
let pw[4] = t1 + ramp
let pw[5] = vdd
let pw[6] = t2
let pw[7] = vdd
let pwf = vector(12)
let pwf[0] = pw[0]
let pwf[1] = pw[1]
let pwf[2] = pw[2]
let pwf[3] = pw[3]
let pwf[4] = pw[4]
let pwf[5] = pw[5]
let pwf[6] = pw[6]
let pwf[7] = pw[7]
let pwf[8] = t2 + ramp
let pwf[9] = 0
let pwf[10] = tend + 1e-9
let pwf[11] = 0
alter @vpin[pwl] = pwf

tran $&tmax $&tend 0 $&tmax
let a1 = t1
let b1 = t2
let a2 = t2
let b2 = tend
meas tran m_qrise integ i(vpin) from=$&a1 to=$&b1
meas tran m_qfall integ i(vpin) from=$&a2 to=$&b2
let r_rise = 0 - m_qrise / vdd
let r_fall = m_qfall / vdd
destroy all
echo rise_capacitance = $&r_rise
echo fall_capacitance = $&r_fall
.endc
.end
