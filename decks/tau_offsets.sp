* whetau tau @PURPOSE@ @CELL@ @LOOP@ loop, data @EDGE@, @SIDE@ side at @CORNER@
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
let dstore = @DSTORE@
let dfrom = @DFROM@
let dto = @DTO@
let balance = @BALANCE@
let npt = @POINTS@
* one spare element, because ngspice treats a vector of length 1 as a scalar that cannot be indexed
let xs = vector(npt + 1)
@POINT_VALUES@

* BALANCE EDGE
* The data edge at balance, against which each run's edge is checked, so a point that the
* arithmetic of the stimulus moved shows in its figures.
let x = balance
@STIMULUS@
let tbalance = tdata
let vhalf = vdd / 2

* RUNS
* Values that outlive a run are assigned in the const plot, because a let inside a run's plot
* dies with it.
let k = 0
while k < npt
  let x = xs[k]

@STIMULUS@

  let tpre = tcapture - rclk / 2 - 1e-11
  let tfrom = tcapture - rclk / 2
  tran $&tmax $&tend 0 $&tmax
  set runplot = "$curplot"
  meas tran m_tq when v(@OUT@)=$&vhalf @DIRECTION@=1 td=$&tfrom
  meas tran m_qpre find v(@OUT@) at=$&tpre
  let qlast = v(@OUT@)[length(v(@OUT@)) - 1]
  setplot const
  let tcq_$&k = {$runplot}.m_tq - tcapture
  let qpre_$&k = {$runplot}.m_qpre
  let qend_$&k = {$runplot}.qlast
  let placed_$&k = tdata - tbalance
  destroy $runplot
  print tcq_$&k
  print qpre_$&k
  print qend_$&k
  print placed_$&k
  let k = k + 1
end
.endc
.end
