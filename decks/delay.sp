* whetau clock to output delay @CELL@ @RELATED@ to @PIN@ at @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option @OPTIONS@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)
@SIDE@
@INSTANCE@
cload q 0 1f

.control
set num_threads=1
echo nonce = @NONCE@

* INPUTS
let vdd = @VDD@
let tmax = @TMAX@
let slew = @SLEW@
let ramp = @RAMP@
let vin = @INPUT_THRESHOLD@ * vdd
let vout = @OUTPUT_THRESHOLD@ * vdd
let vlow = @SLEW_LOWER@ * vdd
let vhigh = @SLEW_UPPER@ * vdd
let derate = @DERATE@
let drive = @DRIVE@
let nload = @LOADS@
let loads = vector(nload)
@LOAD_VALUES@

* TIMELINE
* A sharp storing edge leaves Q low, then the measured clock edges capture D=1 and D=0.
let tstore = 1e-10
let tfast = 2e-11
let pwc = vector(26)
let pwd = vector(10)
let k = 0
let settle = 0
let t1 = 0
let t2 = 0
let m1 = 0
let m2 = 0
let r_rise = 0
let r_fall = 0
let r_rtr = 0
let r_ftr = 0
let r_pre1 = 0
let r_pre2 = 0
let cl = 0

while k < nload
  let cl = loads[k]
  alter @cload[capacitance] = cl
  let settle = 4e-10 + 5 * drive * cl
  let t1 = tstore + 6e-10 + settle + ramp / 2
  let t2 = t1 + ramp + settle + 3e-10 + ramp / 2
  let tend = t2 + ramp / 2 + settle

  let pwc[0] = 0
  let pwc[1] = 0
  let pwc[2] = tstore - tfast / 2
  let pwc[3] = 0
  let pwc[4] = tstore + tfast / 2
  let pwc[5] = vdd
  let pwc[6] = tstore + 3e-10
  let pwc[7] = vdd
  let pwc[8] = tstore + 3e-10 + tfast
  let pwc[9] = 0
  let pwc[10] = t1 - ramp / 2
  let pwc[11] = 0
  let pwc[12] = t1 + ramp / 2
  let pwc[13] = vdd
  let pwc[14] = t1 + ramp / 2 + settle
  let pwc[15] = vdd
  let pwc[16] = t1 + ramp / 2 + settle + tfast
  let pwc[17] = 0
  let pwc[18] = t2 - ramp / 2
  let pwc[19] = 0
  let pwc[20] = t2 + ramp / 2
  let pwc[21] = vdd
  let pwc[22] = tend + 1e-9
  let pwc[23] = vdd
  let pwc[24] = tend + 2e-9
  let pwc[25] = vdd
  alter @vclk[pwl] = pwc

  let pwd[0] = 0
  let pwd[1] = 0
  let pwd[2] = tstore + 3.5e-10
  let pwd[3] = 0
  let pwd[4] = tstore + 3.5e-10 + tfast
  let pwd[5] = vdd
  let pwd[6] = t1 + ramp / 2 + settle + 5e-11
  let pwd[7] = vdd
  let pwd[8] = t1 + ramp / 2 + settle + 5e-11 + tfast
  let pwd[9] = 0
  alter @vd[pwl] = pwd

  tran $&tmax $&tend 0 $&tmax
  let m1 = t1 - ramp / 2
  let m2 = t2 - ramp / 2
  meas tran m_rise trig v(clk) val=$&vin rise=1 td=$&m1 targ v(q) val=$&vout rise=1 td=$&m1
  meas tran m_rtr trig v(q) val=$&vlow rise=1 td=$&m1 targ v(q) val=$&vhigh rise=1 td=$&m1
  meas tran m_fall trig v(clk) val=$&vin rise=1 td=$&m2 targ v(q) val=$&vout fall=1 td=$&m2
  meas tran m_ftr trig v(q) val=$&vhigh fall=1 td=$&m2 targ v(q) val=$&vlow fall=1 td=$&m2
  meas tran m_pre1 find v(q) at=$&m1
  meas tran m_pre2 find v(q) at=$&m2
  let r_rise = m_rise
  let r_fall = m_fall
  let r_rtr = m_rtr / derate
  let r_ftr = m_ftr / derate
  let r_pre1 = m_pre1 / vdd
  let r_pre2 = m_pre2 / vdd
  destroy all
  echo cell_rise_$&k = $&r_rise
  echo cell_fall_$&k = $&r_fall
  echo rise_transition_$&k = $&r_rtr
  echo fall_transition_$&k = $&r_ftr
  echo qbefore_rise_$&k = $&r_pre1
  echo qbefore_fall_$&k = $&r_pre2
  let k = k + 1
end
.endc
.end
