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

* TIMELINE
let t1 = 2e-10
let t2 = t1 + ramp + settle
let tend = t2 + 2 * ramp
let pw = vector(12)
let pw[0] = 0
let pw[1] = 0
let pw[2] = t1
let pw[3] = 0
let pw[4] = t1 + ramp
let pw[5] = vdd
let pw[6] = t2
let pw[7] = vdd
let pw[8] = t2 + ramp
let pw[9] = 0
let pw[10] = tend
let pw[11] = 0
alter @vpin[pwl] = pw

* CHARGE WHILE THE INPUT MOVES
* The window closes at the end of each ramp. Internal nodes that switch later still draw Miller
* charge through the pin, but the driver has finished its own edge by then.
let e1 = t1 + ramp
let e2 = t2 + ramp
let r_rise = 0
let r_fall = 0
tran $&tmax $&tend 0 $&tmax
meas tran m_qrise integ i(vpin) from=$&t1 to=$&e1
meas tran m_qfall integ i(vpin) from=$&t2 to=$&e2
let r_rise = 0 - m_qrise / vdd
let r_fall = m_qfall / vdd
destroy all
echo rise_capacitance = $&r_rise
echo fall_capacitance = $&r_fall
.endc
.end
