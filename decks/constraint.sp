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
let probe = @PROBE@
let npt = @POINTS@
* one spare element, because ngspice treats a vector of length 1 as a scalar that cannot be indexed
let sd = vector(npt + 1)
let xprobe = vector(npt + 1)
@POINT_VALUES@

* TIMELINE
* The storing edge is sharp, and every later edge is placed from base times plus an offset so
* that each pwl corner reaches the source as a full double.
let tstore = 1e-10
let tfast = 2e-11
let tready = tstore + 5e-10
let rclk = sclk / 0.6
let settle = @SETTLE@

* STATE
let k = 0
let x = 0
let rd = 0
let tclk = 0
let tend = 0
let tedge = 0
let xhi = 0
let xlo = 0
let tcq = 0
let qend = 0
let qpre = 0
let tcqref = 0
let pass_pf = 0
let pass_po = 0
let pwclk = vector(14)
let vhalf = vdd / 2
let running = 0
let pwd = vector(10)
let stage = 0
let steps = 0
let po_a = 0
let po_b = 0
let fa = 0
let fb = 0
let fbdef = 0
let side = 0
let wprev1 = 0
let wprev2 = 0
let pf_a = 0
let pf_b = 0
let wlo = 0
let whi = 0
let warm = 0
let last_po = 0
let last_sd = 0
let maxsteps = 0
let bracket_ok = 1
let store_ok = 1
let po_closed = 0
let pf_closed = 0
let converged = 0
let frac = 0
let xnew = 0
let tdmeas = 0
let tpre = 0

while k < npt
  let rd = sd[k] / 0.6
  let tclk = tready + rd + rclk / 2 + 3.5e-10
  let tend = tclk + rclk / 2 + settle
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

  let tpre = tclk - rclk / 2 - 1e-11
  let tdmeas = tclk - rclk / 2
  let stage = 0
  let steps = 0
  let fbdef = 0
  let side = 0
  let wprev1 = 0
  let wprev2 = 0
  let store_ok = 1
  let bracket_ok = 1
  let warm = 0
  if probe = 0
    if k > 0
      let warm = 1
      let whi = last_po + 5e-11 + 0.6 * abs(sd[k] - last_sd)
      let wlo = last_po - 5e-11 - 0.6 * abs(sd[k] - last_sd)
      if whi > xhi
        let whi = xhi
      end
      if wlo < xlo
        let wlo = xlo
      end
    end
  end
  let maxsteps = 3 * ceil(ln((xhi - xlo) / tol) / ln(2)) + 4

  let running = 1
  while running > 0

* STAGE CHOICE
    if stage = 0
      let x = xhi
    end
    if stage = 1
      if warm > 0
        let x = wlo
      else
        let x = xlo
      end
    end
    if stage = 2
      let x = whi
    end
    if stage = 3
      if fbdef > 0
        let frac = fa / (fa - fb)
        let xnew = po_a + frac * (po_b - po_a)
      else
        let xnew = (po_a + po_b) / 2
      end
      if wprev2 > 0
        if (po_a - po_b) > 0.5 * wprev2
          let xnew = (po_a + po_b) / 2
        end
      end
      if xnew > po_a - tol / 4
        let xnew = po_a - tol / 4
      end
      if xnew < po_b + tol / 4
        let xnew = po_b + tol / 4
      end
      let x = xnew
    end
    if stage = 4
      let x = (pf_a + pf_b) / 2
    end
    if stage = 9
      let x = xprobe[k]
    end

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

* CRITERIA
    if stage = 0
      let tcqref = tcq
    end
@CRITERIA@

* BRACKET UPDATE
    if stage = 9
      echo probe_tcq_$&k = $&tcq
      echo probe_qend_$&k = $&qend
      echo probe_passfail_$&k = $&pass_pf
      echo probe_pushout_$&k = $&pass_po
      let running = 0
    end
    if stage = 4
      if pass_pf > 0
        let pf_a = x
      else
        let pf_b = x
      end
@CLOSED@
      if pf_closed > 0
        let running = 0
      end
    end
    if stage = 3
      let wprev2 = wprev1
      let wprev1 = po_a - po_b
      if pass_pf > 0
        if x < pf_a
          let pf_a = x
        end
      else
        if x > pf_b
          let pf_b = x
        end
      end
      if pass_po > 0
        let po_a = x
        let fa = tcq / tcqref - pushmax
        if side = 1
          let fb = fb / 2
        end
        let side = 1
      else
        let po_b = x
        if tcq > 0
          let fb = tcq / tcqref - pushmax
          let fbdef = 1
          if side = 2
            let fa = fa / 2
          end
        else
          let fbdef = 0
        end
        let side = 2
      end
@CLOSED@
      if po_closed > 0
        let stage = 4
        if pf_closed > 0
          let running = 0
        end
      end
    end
    if stage = 2
      if pass_pf > 0
        let pf_a = x
      else
        let pf_b = x
      end
      if pass_po > 0
        let po_a = x
        let fa = tcq / tcqref - pushmax
      else
        if x > po_b
          let po_b = x
          let fbdef = 0
          if tcq > 0
            let fb = tcq / tcqref - pushmax
            let fbdef = 1
          end
        end
      end
      let stage = 3
    end
    if stage = 1
      if pass_pf > 0
        if warm > 0
          let warm = 0
        else
          let bracket_ok = 0
          let running = 0
        end
      else
        let po_b = x
        let pf_b = x
        let fbdef = 0
        if tcq > 0
          let fb = tcq / tcqref - pushmax
          let fbdef = 1
        end
        if warm > 0
          let stage = 2
        else
          let stage = 3
        end
      end
    end
    if stage = 0
      if pass_po > 0
        let po_a = x
        let pf_a = x
        let fa = 1 - pushmax
        let stage = 1
        if probe > 0
          let stage = 9
        end
      else
        let bracket_ok = 0
        let running = 0
      end
    end
    if steps >= maxsteps
      let running = 0
    end
  end

* RESULTS
@CLOSED@
  let converged = po_closed * pf_closed
  let r_po_pass = po_a
  let r_po_fail = po_b
  let r_pf_pass = pf_a
  let r_pf_fail = pf_b
  let r_ref = tcqref
  let r_steps = steps
  let r_ok = bracket_ok * store_ok * converged
  if probe > 0
    let r_ok = bracket_ok * store_ok
  end
  echo pushout_pass_$&k = $&r_po_pass
  echo pushout_fail_$&k = $&r_po_fail
  echo passfail_pass_$&k = $&r_pf_pass
  echo passfail_fail_$&k = $&r_pf_fail
  echo tcqref_$&k = $&r_ref
  echo steps_$&k = $&r_steps
  echo bracket_$&k = $&bracket_ok
  echo store_$&k = $&store_ok
  echo converged_$&k = $&converged
  let last_po = po_a
  let last_sd = sd[k]
  let k = k + 1
end
.endc
.end
