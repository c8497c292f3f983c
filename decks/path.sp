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
let ppass = @PREDICTED_PASS@
let pfail = @PREDICTED_FAIL@
let nmax = @STEPS@

* TIMELINE
* Storing edges A and B leave the same value in both cells. For a hold search a third edge C
* clocks the launch cell alone, so the capture cell holds the opposite of the value it must keep.
* The launch edge comes at t1, 1.5 ns after the last storing edge, because the dfrtp_4 output was
* still crossing 50% 0.5 ns after edge B. The output is watched from 0.1 ns before the earliest
* capture edge of either search.
let tfast = 2e-11
let ta = 1e-10
let tb = 1.2e-9
let tc = 2.3e-9
let t1 = @LAUNCH_AT@
let tquiet = t1 - 4e-10 - rclk / 2
let settle = 6e-10
let nudge = 1e-16
let vhalf = vdd / 2
let vexp = railtol * vdd
if keep > 0
  let vexp = (1 - railtol) * vdd
end

* data pin of the launch cell
@DATA_PWL@
alter @vdata[pwl] = pd

* SEARCH
* stage 0 runs the window's passing end for the reference delay, 1 and 2 the bracket predicted
* from OpenSTA's figure, 3 the window's failing end where the predicted failing end passed, and
* 4 bisects. A predicted end that does not hold falls back to the window's and is counted.
let ref = -1
let lo = xfail
let hi = xpass
let steps = 0
let fallbacks = 0
let bracket_ok = 1
let dq = -1
let qend = 0
let ok = 0
let tend = 0
let x = xpass
let stage = 0
let nstage = 0
let count = 0
while count < nmax
  if stage = 0
    let x = xpass
  end
  if stage = 1
    let x = ppass
  end
  if stage = 2
    let x = pfail
  end
  if stage = 3
    let x = xfail
  end
  if stage = 4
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
  if stage = 0
    let ref = dq
  end
  if ok > 0
    if dq > pushmax * ref
      let ok = 0
    end
  end
  let nstage = 4
  if stage = 0
    let nstage = 1
    if ok = 0
      let bracket_ok = 0
    end
  end
  if stage = 1
    let nstage = 2
    if ok > 0
      let hi = x
    else
      let lo = x
      let fallbacks = fallbacks + 1
      let nstage = 4
    end
  end
  if stage = 2
    if ok > 0
      let hi = x
      let fallbacks = fallbacks + 1
      let nstage = 3
    else
      let lo = x
    end
  end
  if stage = 3
    if ok > 0
      let bracket_ok = 0
    end
  end
  if stage = 4
    if ok > 0
      let hi = x
    else
      let lo = x
    end
  end
  let stage = nstage
  let count = count + 1
  if bracket_ok = 0
    let count = nmax
  end
  if stage = 4
    if abs(hi - lo) <= tol
      let count = nmax
    end
  end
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
echo fallbacks = $&fallbacks
echo bracket = $&bracket_ok
echo converged = $&converged
.endc
.end
