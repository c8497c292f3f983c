* whetau constraint search testbench on an analytic clock-to-Q curve
vr r 0 0
rr r 0 1k

.control
echo nonce = @NONCE@
op
let vdd = 1.8
let tol = @TOLERANCE@
let pushmax = @PUSHOUT@
let railtol = @RAIL@
let scale = @SCALE@
let near = @NEAR@
let far = @FAR@
let spread = @SPREAD@
let slope = @SLOPE@
let qexp = 1
let change = @CHANGE@
let qstore = 1 - change
let ocross = -1
let oback = -1
let omax = 0
let omin = 0
let probe = 0
let has_up = @HAS_UP@
let sclk = 1e-11
let up_sclk = 1e-11
let npt = 1
let sd = vector(2)
let xprobe = vector(2)
let up_po = vector(2)
let up_po[0] = @UP@
let up_pf = vector(2)
let up_pf[0] = @UP_PF@
let has_partner = @HAS_PARTNER@
let has_partner_up = 0
let partner_offset = @PARTNER_OFFSET@
let partner_margin = @PARTNER_MARGIN@
let shape = @SHAPE@
let partner_po = vector(2)
let partner_po[0] = @PARTNER@
let partner_up = vector(2)
let last_po = 0
let last_sd = 0
let last_gap = 0
@STAGES@

* CURVE
* Convex: clock-to-Q of the resolution model t0 + tau ln(1 + c0 / d). Concave: a parabola from
* 1.2 t0 at the boundary down to t0 at d = w. Both fail pass-fail for d <= 0. Still (change 0),
* curve 3: the output stays high with a disturbance that grows from 0.5% to 1.5% of the swing
* towards the boundary and flips to the other rail at it. Curve 4: the disturbance grows by an
* e-fold every 2 ps, reaches 10% of the swing at the boundary and flips 3 ps beyond it. Curve 5:
* a step, clock-to-Q 1.5 t0 for d < w and t0 beyond, so that the passing runs give no line to
* extend.
let curve = @CURVE@
let xb = @BOUNDARY@
let t0 = 3e-10
let tau = 4.5e-11
let c0 = 2e-11
let w = 6e-11
let xlo = @LOW@
let xhi = @HIGH@
let d = 0

let k = 0
@RESET@
if @STEP_LIMIT@ > 0
  let maxsteps = @STEP_LIMIT@
end

while running > 0
@CHOOSE@

* ANALYTIC RUN
  let d = x - xb
  let tcq = -1
  let qpre = 0
  let qend = 0
  if change = 0
    let qpre = vdd
    let omax = vdd
    let omin = 0
    if curve = 3
      if d > 0
        let qend = vdd
        let omin = vdd * (1 - 0.005 - 0.01 * exp(0 - d / 1e-11))
      end
    else
      if d > -3e-12
        let qend = vdd
        let omin = vdd * (1 - 0.1 * exp(0 - d / 2e-12))
      end
    end
  end
  if (d > 0) & (change > 0)
    let qend = vdd
    if curve = 1
      let tcq = t0 + tau * ln(1 + c0 / d)
    end
    if curve = 2
      let tcq = t0
      if d < w
        let tcq = t0 * (1.2 - 0.2 * (d / w) * (d / w))
      end
    end
    if curve = 5
      let tcq = t0
      if d < w
        let tcq = 1.5 * t0
      end
    end
  end
  let steps = steps + 1
  if stage = loose
    let tcqref = tcq
  end

@CRITERIA@

@UPDATE@
end

let converged = po_closed * pf_closed
echo pushout_pass = $&po_a
echo pushout_fail = $&po_b
echo passfail_pass = $&pf_a
echo passfail_fail = $&pf_b
echo tcqref = $&tcqref
echo steps = $&steps
echo maxsteps = $&maxsteps
echo fallbacks = $&fallbacks
echo bracket = $&bracket_ok
echo converged = $&converged
.endc
.end
