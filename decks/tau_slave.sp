* whetau tau balance @CELL@ @LOOP@ loop, data @EDGE@, @SIDE@ side at @CORNER@, capture pulse @WIDTH_PS@ ps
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
* The stages are those of the master deck: the early end, the late end, the bisection and the
* e-fold pair. Here the outcome is the value the slave loop ends on, long after CLK falls.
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
  tran $&tmax $&tend 0 $&tmax
  set runplot = "$curplot"
  let dloop = v(xdut.@LOOP_A@) - v(xdut.@LOOP_B@)
  let dmaster = v(xdut.@MASTER_A@) - v(xdut.@MASTER_B@)
  let m_qpre = -1
  let m_dpre = 0
  meas tran m_qpre find v(@OUT@) at=$&tpre
  meas tran m_dpre find dloop at=$&tpre
  let qlast = v(@OUT@)[length(v(@OUT@)) - 1]
  let dlast = dloop[length(dloop) - 1]
  setplot const
  let qpre = {$runplot}.m_qpre
  let dpre = {$runplot}.m_dpre
  let qend = {$runplot}.qlast
  let dend = {$runplot}.dlast
  let steps = steps + 1

* OUTCOME
* Before the capture edge Q holds the stored value and the slave loop sits at a rail. At the
* end the slave loop must be decided, Q must show a value and the loop must lie on the side
* that gives it, so a slave that flips without Q following is no outcome. An undecided run is
* run again with twice the settling time, up to twice.
  if abs(qpre - qstore * vdd) > rail * vdd
    let store_ok = 0
  end
  let swing = (1 - 2 * rail) * vdd
  if abs(dpre) < swing
    let store_ok = 0
  end
  let flipped = 0
  if dend * dpre < 0
    let flipped = 1
  end
  let captured = 0
  let kept = 0
  if abs(dend) >= swing
    if abs(qend - qnew * vdd) <= rail * vdd
      if flipped = abs(qnew - qstore)
        let captured = 1
      end
    end
    if abs(qend - qold * vdd) <= rail * vdd
      if flipped = abs(qold - qstore)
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
* Half the difference of the pair's slave differentials is taken from the CLK fall, when the
* slave closes. The late run's master differential at that instant shows how undecided the value
* it handed over was, and the slave's half difference must still lie below the first e-fold
* level there.
let closed = 0
if (hi - lo) < resolution
  let closed = 1
end
let efold = 0
let t1 = 0
let t2 = 0
let tau_efold = 0
let master_fall = 0
let slave_fall = 0
if bracket_ok * resolved * closed * pair_ok * paired > 0
  setplot $lateplot
  let half = (interpolate({$earlyplot}.dloop) - dloop) / 2
  let size = abs(half)
  let msize = abs(dmaster)
  let m_t1 = -1
  let m_t2 = -1
  let m_master = -1
  let m_slave = -1
  meas tran m_master find msize at=$&tfall
  meas tran m_slave find size at=$&tfall
  meas tran m_t1 when size=$&low rise=1 td=$&tfall
  meas tran m_t2 when size=$&high rise=1 td=$&tfall
  setplot const
  let master_fall = {$lateplot}.m_master
  let slave_fall = {$lateplot}.m_slave
  let t1 = {$lateplot}.m_t1
  let t2 = {$lateplot}.m_t2
  if (t1 > tfall) & (slave_fall < low)
    if t2 > t1
      let efold = 1
      let tau_efold = t2 - t1
      let t1 = t1 - tfall
      let t2 = t2 - tfall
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
print master_fall
print slave_fall
print steps
print bracket_ok
print store_ok
print resolved
print closed
print pair_ok
print efold
.endc
.end
