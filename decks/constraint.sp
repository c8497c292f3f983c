* whetau constraint search @CELL@ @PIN@ @TIMING_TYPE@ @CONSTRAINT@ at @CORNER@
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
cload q 0 @LOAD@

.control
set num_threads=1
echo nonce = @NONCE@

* INPUTS
let vdd = @VDD@
let tmax = @TMAX@
let tol = @TOLERANCE@
let ramp = @RAMP@
let sclk = @CLOCK_SLEW@
let dir = @DIRECTION@
let dfrom = @FROM@
let dto = @TO@
let dstore = @STORE@
let dprior = @PRIOR@
let qexp = @EXPECT@
let qrise = @QRISE@
let pushmax = @PUSHOUT@
let railtol = @RAIL@
let scale = @SCALE@
let near = @NEAR@
let far = @FAR@
let spread = @SPREAD@
let slope = @SLOPE@
let probe = @PROBE@
let has_up = @HAS_UP@
let up_sclk = @UP_CLOCK_SLEW@
let npt = @POINTS@
* one spare element, because ngspice treats a vector of length 1 as a scalar that cannot be indexed
let sd = vector(npt + 1)
let xprobe = vector(npt + 1)
let up_po = vector(npt + 1)
@POINT_VALUES@
@STAGES@

* TIMELINE
* The storing edge is sharp, and every later edge is placed from base times plus an offset so
* that each pwl corner reaches the source as a full double.
let tstore = 1e-10
let tfast = 2e-11
let tready = tstore + 5e-10
let rclk = sclk * ramp
let settle = @SETTLE@
let vhalf = vdd / 2
let pwclk = vector(14)
let pwd = vector(10)
let last_po = 0
let last_sd = 0
let converged = 0

let k = 0
while k < npt
  let rd = sd[k] * ramp
  let tclk = tready + rd + rclk / 2 + 3.5e-10
  let tend = tclk + rclk / 2 + settle
  let tpre = tclk - rclk / 2 - 1e-11
  let tdmeas = tclk - rclk / 2
  let tedge = 0
  let xlo = 0 - (rd / 2 + rclk / 2 + 3.5e-10)
  if dir > 0
    let xhi = tend - tclk + rd / 2 + 1e-11
  else
    let xhi = rd / 2 + rclk / 2 + 3.5e-10
  end

* clock: storing edge, fall, measured edge
  let pwclk[0] = 0
  let pwclk[1] = 0
  let pwclk[2] = tstore - tfast / 2
  let pwclk[3] = 0
  let pwclk[4] = tstore + tfast / 2
  let pwclk[5] = vdd
  let pwclk[6] = tstore + 3e-10
  let pwclk[7] = vdd
  let pwclk[8] = tstore + 3e-10 + tfast
  let pwclk[9] = 0
  let pwclk[10] = tclk - rclk / 2
  let pwclk[11] = 0
  let pwclk[12] = tclk + rclk / 2
  let pwclk[13] = vdd
  alter @vclk[pwl] = pwclk

@RESET@

  while running > 0
@CHOOSE@

* STIMULUS
@STIMULUS@

* RUN
    tran $&tmax $&tend 0 $&tmax
    let m_tcq = -1
    let m_qpre = -1
    if qrise > 0
      meas tran m_tcq trig v(clk) val=$&vhalf rise=2 targ v(q) val=$&vhalf rise=1 td=$&tdmeas
    else
      meas tran m_tcq trig v(clk) val=$&vhalf rise=2 targ v(q) val=$&vhalf fall=1 td=$&tdmeas
    end
    meas tran m_qpre find v(q) at=$&tpre
    let tcq = m_tcq
    let qpre = m_qpre
    let qend = v(q)[length(v(q)) - 1]
    destroy all
    let steps = steps + 1
    if stage = loose
      let tcqref = tcq
    end

* CRITERIA
@CRITERIA@

@UPDATE@
  end

* RESULTS
  let converged = po_closed * pf_closed
  echo pushout_pass_$&k = $&po_a
  echo pushout_fail_$&k = $&po_b
  echo passfail_pass_$&k = $&pf_a
  echo passfail_fail_$&k = $&pf_b
  echo tcqref_$&k = $&tcqref
  echo steps_$&k = $&steps
  echo fallbacks_$&k = $&fallbacks
  echo bracket_$&k = $&bracket_ok
  echo store_$&k = $&store_ok
  echo converged_$&k = $&converged
  let last_po = po_a
  let last_sd = sd[k]
  let k = k + 1
end
.endc
.end
