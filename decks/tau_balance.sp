* whetau tau balance @CELL@ @LOOP@ loop, data @EDGE@, @SIDE@ side at @CORNER@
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
set numdgt=17
echo nonce = @NONCE@

* INPUTS
let vdd = @VDD@
let tmax = @TMAX@
let ready = @READY@
let settle = @SETTLE@
let rail = @RAIL@
let resolution = @RESOLUTION@
let dstore = @DSTORE@
let dfrom = @DFROM@
let dto = @DTO@
let qstore = @QSTORE@
let qnew = @QNEW@
let qold = @QOLD@
let low = @LOW@
let high = @HIGH@

* BRACKET
* The stimulus is placed once before any run for its window, which is the default bracket.
let x = 0
@STIMULUS@
let lo = @EARLY@
let hi = @LATE@
let spread = @SPREAD@
let balance = (lo + hi) / 2
let bracket_ok = 1
let store_ok = 1
let resolved = 1
let pair_ok = 1
let paired = 0
let extended = 0
let steps = 0
let maxsteps = ceil(ln((hi - lo) / resolution) / ln(2)) + 8
let stage = 0
let running = 1

* SEARCH
* Stage 0 runs the early end, which must capture the new value, and stage 1 the late end, which
* must keep the old one. Stage 2 bisects until the bracket is below the resolution. Stages 3 and
* 4 run the e-fold pair, spread either side of the balance, whose plots are kept. Every
* assignment that outlives a run is made in the const plot, because a let inside a run's plot
* dies with it.
while running > 0
  let x = (lo + hi) / 2
  if stage = 0
    let x = lo
  end
  if stage = 1
    let x = hi
  end
  if stage = 3
    let x = balance - spread
  end
  if stage = 4
    let x = balance + spread
  end

@STIMULUS@

  let tpre = tcapture - rclk / 2 - 1e-11
  let told = tdata - rdata / 2 - 1e-11
  tran $&tmax $&tend 0 $&tmax
  set runplot = "$curplot"
  let dloop = v(xdut.@LOOP_A@) - v(xdut.@LOOP_B@)
  let m_qpre = -1
  let m_dold = 0
  meas tran m_qpre find v(@OUT@) at=$&tpre
  meas tran m_dold find dloop at=$&told
  let qlast = v(@OUT@)[length(v(@OUT@)) - 1]
  let dlast = dloop[length(dloop) - 1]
  setplot const
  let qpre = {$runplot}.m_qpre
  let dold = {$runplot}.m_dold
  let qend = {$runplot}.qlast
  let dend = {$runplot}.dlast
  let steps = steps + 1

* OUTCOME
* Before the data edge Q holds the stored value and the loop the old one, each within the rail
* tolerance. A run is judged on the loop at its end against that old state, and Q must then have
* followed, because Q still shows the stored value while the loop is undecided. A run that ends
* undecided is run again with twice the settling time, which later runs keep, up to twice, since
* the loop's tau grows at the slow corners and a run close to balance needs longer.
  if abs(qpre - qstore * vdd) > rail * vdd
    let store_ok = 0
  end
  let swing = (1 - 2 * rail) * vdd
  if abs(dold) < swing
    let store_ok = 0
  end
  let captured = 0
  let kept = 0
  if abs(dend) >= swing
    if dend * dold < 0
      if abs(qend - qnew * vdd) <= rail * vdd
        let captured = 1
      end
    else
      if abs(qend - qold * vdd) <= rail * vdd
        let kept = 1
      end
    end
  end
  let next = stage + 1
  if captured + kept = 0
    destroy $runplot
    let next = stage
    if extended < 2
      let settle = 2 * settle
      let extended = extended + 1
    else
      let resolved = 0
      let running = 0
    end
  end

* BRACKET UPDATE
  if (captured + kept > 0) & (stage < 3)
    destroy $runplot
    if captured > 0
      let lo = x
    end
    if kept > 0
      let hi = x
    end
    let balance = (lo + hi) / 2
    if stage = 0
      if captured = 0
        let bracket_ok = 0
        let running = 0
      end
    end
    if stage = 1
      if kept = 0
        let bracket_ok = 0
        let running = 0
      end
    end
    if stage = 2
      let next = 2
    end
    if next = 2
      if (hi - lo) < resolution
        let next = 3
      end
    end
  end

* E-FOLD PAIR
  if (captured + kept > 0) & (stage = 3)
    set earlyplot = "$runplot"
    if captured = 0
      let pair_ok = 0
      let running = 0
    end
  end
  if (captured + kept > 0) & (stage = 4)
    set lateplot = "$runplot"
    if kept = 0
      let pair_ok = 0
    end
    let paired = 1
    let running = 0
  end
  let stage = next
  if steps >= maxsteps
    let running = 0
  end
end

* E-FOLD
* The pair shares its time points up to the first data edge, and the early run's loop
* differential is interpolated onto the late run's points. Half their difference is the
* departure from the balanced path, free of the offset at which the loop nets balance. The pair
* sits spread apart rather than at the final bracket ends, because the ends lie anywhere inside
* the resolution and an uneven pair bends the half difference at these levels.
let closed = 0
if (hi - lo) < resolution
  let closed = 1
end
let efold = 0
let t1 = 0
let t2 = 0
let tau_efold = 0
if bracket_ok * resolved * closed * pair_ok * paired > 0
  let tstart = tclk + balance - spread - rdata / 2
  setplot $lateplot
  let half = (interpolate({$earlyplot}.dloop) - dloop) / 2
  let size = abs(half)
  let m_t1 = -1
  let m_t2 = -1
  meas tran m_t1 when size=$&low rise=1 td=$&tstart
  meas tran m_t2 when size=$&high rise=1 td=$&tstart
  setplot const
  let t1 = {$lateplot}.m_t1
  let t2 = {$lateplot}.m_t2
  if t1 > tstart
    if t2 > t1
      let efold = 1
      let tau_efold = t2 - t1
      let t1 = t1 - tcapture
      let t2 = t2 - tcapture
    end
  end
end

* RESULTS
let pass_end = lo
let fail_end = hi
print balance
print pass_end
print fail_end
print tau_efold
print t1
print t2
print steps
print bracket_ok
print store_ok
print resolved
print closed
print pair_ok
print efold
.endc
.end
