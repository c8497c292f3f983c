* whetau constraint search @CELL@ @PIN@ @TIMING_TYPE@ @CONSTRAINT@ @KIND@ (@SIDE_TEXT@) at @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option @OPTIONS@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
@INSTANCE@
cload @OUT@ 0 @LOAD@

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
let rising = @RISING@
let dfrom = @FROM@
let dto = @TO@
let dstore = @DSTORE@
let dprior = @PRIOR@
let qstore = @STORE@
let qexp = @EXPECT@
let change = @CHANGE@
let trigpin = @TRIGPIN@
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
let has_partner = @HAS_PARTNER@
let has_partner_up = @HAS_PARTNER_UP@
let partner_offset = @PARTNER_OFFSET@
let partner_margin = @PARTNER_MARGIN@
let shape = @SHAPE@
let npt = @POINTS@
* one spare element, because ngspice treats a vector of length 1 as a scalar that cannot be indexed
let sd = vector(npt + 1)
let xprobe = vector(npt + 1)
let up_po = vector(npt + 1)
let up_pf = vector(npt + 1)
let partner_po = vector(npt + 1)
let partner_up = vector(npt + 1)
@POINT_VALUES@
@STAGES@

* TIMELINE
* The storing edge is sharp, and every later edge is placed from base times plus an offset so
* that each pwl corner reaches the source as a full double. The first edge of the arc starts
* ready after the last storing edge in every run, and the run ends settle after the related
* pin's ramp.
let tstore = 1e-10
let tfast = @FAST@
let rclk = sclk * ramp
let settle = @SETTLE@
let lead = @LEAD@
let window = @WINDOW@
let tmove = @STORE_AT@
let tready = tmove + tfast + @READY@
let vhalf = vdd / 2
let vnear = (1 - railtol) * vdd
if qexp = 0
  let vnear = railtol * vdd
end
let clo = 0
let chi = vdd
if rising = 0
  let clo = vdd
  let chi = 0
end
let pwclk = vector(14)
let pwd = vector(10)
let last_po = 0
let last_sd = 0
let last_gap = 0
let converged = 0

let k = 0
while k < npt
  let rd = sd[k] * ramp
  let span = rclk / 2 + settle
  let tedge = 0
  let xlo = 0 - (rd / 2 + rclk / 2 + window)
  if dir > 0
    let xhi = span + rd / 2 + 1e-11
  else
    let xhi = rd / 2 + rclk / 2 + window
  end

@RESET@

  while running > 0
@CHOOSE@

* STIMULUS
@STIMULUS@

* RUN
* The stored level is read just before the first edge of the arc, and a still arc's
* disturbance is the largest distance from it after that time.
    let tpre = tclk - rclk / 2 - 1e-11
    if (tedge - rd / 2 - 1e-11) < tpre
      let tpre = tedge - rd / 2 - 1e-11
    end
    let tdm = tclk - rclk / 2
    if trigpin > 0
      let tdm = tedge - rd / 2 - 1e-12
    end
    tran $&tmax $&tend 0 $&tmax
    let m_tcq = -1
    let m_cross = -1
    let m_far = -1
    let m_qpre = -1
    let m_vmax = -1
    let m_vmin = -1
    meas tran m_qpre find v(@OUT@) at=$&tpre
    if change > 0
    @MEASURES@
    else
      meas tran m_vmax max v(@OUT@) from=$&tpre to=$&tend
      meas tran m_vmin min v(@OUT@) from=$&tpre to=$&tend
    end
    let tcq = m_tcq
    let qpre = m_qpre
    let qend = v(@OUT@)[length(v(@OUT@)) - 1]
    let ocross = m_cross
    let oback = m_far
    let omax = m_vmax
    let omin = m_vmin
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
  let last_gap = po_a - pf_a
  let k = k + 1
end
.endc
.end
