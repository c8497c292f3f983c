* whetau timed path @PATH@ @CHECK@ @EDGE@ at @CORNER@
@MODELS@
@NETLISTS@
.temp @TEMP@
.option @OPTIONS@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
vdata @DATA@ 0 pwl(0 0 1n 0)
vlaunch @LAUNCH_CLOCK@ 0 pwl(0 0 1n 0)
vcapture @CAPTURE_CLOCK@ 0 pwl(0 0 1n 0)
@INSTANCES@
@LOADS@

.control
set num_threads=1
echo nonce = @NONCE@

* INPUTS
* x is the period (setup) or the capture clock's lag behind the launch clock (hold). A flop
* capture is judged on clock-to-Q from its own clock pin, a latch capture on D to Q.
let vdd = @VDD@
let tmax = @TMAX@
let rclk = @RAMP@
let latch = @LATCH@
let v1 = @VALUE@
let v0 = 1 - v1
let keep = @KEEP@
let pushmax = @PUSHOUT@
let railtol = @RAIL@
let tol = @TOLERANCE@
let xpass = @PASS_END@
let xfail = @FAIL_END@
let nsteps = @STEPS@

* TIMELINE
* Storing edges A and B leave the same value in both cells. For a hold search a third edge C clocks the
* launch cell alone, so the capture cell holds the opposite of the value it must keep. The
* launch edge comes at t1, 1.5 ns after the last storing edge, because the dfrtp_4 output was
* still crossing 50% 0.5 ns after edge B. The output is watched from 0.4 ns before the earliest
* capture edge of either search.
let tfast = 2e-11
let ta = 1e-10
let tb = 1.2e-9
let tc = 2.3e-9
let t1 = @LAUNCH_AT@
let tquiet = t1 - 4e-10 - rclk / 2
let settle = 1e-9
let nudge = 1e-16
let vhalf = vdd / 2
let vexp = railtol * vdd
if keep > 0
  let vexp = (1 - railtol) * vdd
end

* data pin of the launch cell
@DATA_PWL@
alter @vdata[pwl] = pd

let ref = -1
let lo = 0
let hi = 0
let steps = 0
let bracket_ok = 1
let dq = -1
let qend = 0
let ok = 0
let tend = 0
let x = xpass
let k = 0
while k < nsteps + 2
  if k = 0
    let x = xpass
  end
  if k = 1
    let x = xfail
  end
  if k > 1
    let x = (lo + hi) / 2
  end

* STIMULUS
* Edges of the search are ramps centred on their times, so period and skew are taken at 50%.
* The launch clock stays high after the launch edge. A flop's capture clock rises at the launch
* edge only where the duty is half, because a symmetric clock near the least period times the
* least pulse widths, which the Liberty does not carry, and not the setup. A latch's capture
* clock is always symmetric, as the latch closes half a period after it opens.
@CLOCK_PWL@
  let tend = @END@
  alter @vlaunch[pwl] = pl
  alter @vcapture[pwl] = pc

* RUN
  tran $&tmax $&tend 0 $&tmax
  let m_tck = -1
  let m_tq = -1
  let m_tin = -1
  meas tran m_tq when v(@OUT@)=$&vhalf cross=1 td=$&tquiet
  if latch > 0
    meas tran m_tin when v(@NET@)=$&vhalf cross=1 td=$&tquiet
    let dq = m_tq - m_tin
  else
    meas tran m_tck when v(@CAPTURE_PIN@)=$&vhalf rise=last
    let dq = m_tq - m_tck
  end
  if m_tq < 0
    let dq = -1
  end
  let qend = v(@OUT@)[length(v(@OUT@)) - 1]
  destroy all
  let steps = steps + 1

* CRITERIA
* The capture cell's output must move to the kept value and end within railtol of the rail, at
* no more than pushmax times its delay at the passing end.
  let ok = 0
  if dq > 0
    let ok = 1
    if keep > 0
      if qend < vexp
        let ok = 0
      end
    else
      if qend > vexp
        let ok = 0
      end
    end
  end
  if k = 0
    let ref = dq
    if ok = 0
      let bracket_ok = 0
    end
  end
  if ok > 0
    if dq > pushmax * ref
      let ok = 0
    end
  end
  if k = 1
    if ok > 0
      let bracket_ok = 0
    end
    let hi = xpass
    let lo = xfail
  end
  if bracket_ok = 0
    let k = nsteps + 2
  end
  if k > 1
    if ok > 0
      let hi = x
    else
      let lo = x
    end
  end
  let k = k + 1
end

* RESULTS
let converged = 0
if abs(hi - lo) <= tol
  let converged = 1
end
echo pass_end = $&hi
echo fail_end = $&lo
echo reference = $&ref
echo steps = $&steps
echo bracket = $&bracket_ok
echo converged = $&converged
.endc
.end
