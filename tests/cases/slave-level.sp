* whetau tau slave @CELL@ loop crossing time at two offsets, data @EDGE@, @SIDE@ side at @CORNER@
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
let vdd = @VDD@
let tmax = @TMAX@
let ready = @READY@
let settle = @SETTLE@
let dstore = @DSTORE@
let dfrom = @DFROM@
let dto = @DTO@
let balance = @BALANCE@
let level = @LEVEL@
let offsets = vector(3)
let offsets[0] = @NEAR@
let offsets[1] = @FAR@

* The data edge is placed before balance, so the slave takes the new value, and the time is
* that of the last crossing of the level on the way to the rail the run ends on.
let k = 0
while k < 2
  let x = balance - offsets[k]
@STIMULUS@
  tran $&tmax $&tend 0 $&tmax
  set runplot = "$curplot"
  let dloop = v(xdut.@LOOP_A@) - v(xdut.@LOOP_B@)
  let dlast = dloop[length(dloop) - 1]
  let target = level
  if dlast < 0
    let target = -level
  end
  let m_t = -1
  meas tran m_t when dloop=$&target cross=LAST
  setplot const
  let t_$&k = {$runplot}.m_t - tfall
  destroy $runplot
  print t_$&k
  let k = k + 1
end
.endc
.end
