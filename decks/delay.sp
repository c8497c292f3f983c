* whetau delay @CELL@ @RELATED@ to @PIN@ @TIMING_TYPE@ @SIDE@ at @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option @OPTIONS@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
@SOURCES@
@INSTANCE@
cload @OUTPUT@ 0 1f

.control
set num_threads=1
echo nonce = @NONCE@

* INPUTS
let vdd = @VDD@
let tmax = @TMAX@
let ramp = @RAMP@
let vin_rise = @INPUT_RISE@ * vdd
let vin_fall = @INPUT_FALL@ * vdd
let vout_rise = @OUTPUT_RISE@ * vdd
let vout_fall = @OUTPUT_FALL@ * vdd
let vlow_rise = @SLEW_LOWER_RISE@ * vdd
let vhigh_rise = @SLEW_UPPER_RISE@ * vdd
let vlow_fall = @SLEW_LOWER_FALL@ * vdd
let vhigh_fall = @SLEW_UPPER_FALL@ * vdd
let derate = @DERATE@
let drive = @DRIVE@
let nload = @LOADS@
* one spare element, because ngspice treats a vector of length 1 as a scalar that cannot be indexed
let loads = vector(nload + 1)
@LOAD_VALUES@

* TIMELINE
* Each edge starts on a whole number of maximum steps from zero. In a quiet stretch ngspice steps
* at tmax from the last corner, and a corner that landed within rounding of one of those time
* points stopped a run with a timestep too small.
let tstore = 1e-10
let tfast = 2e-11
let hold = 3e-10
let lead = 1e-9
let k = 0
let cl = 0
let settle = 0
let tstart = 0
let tdown1 = 0
let tdown2 = 0
let tmove1 = 0
let tmove2 = 0
let tend = 0
let m1 = 0
let m2 = 0
@RESULTS@

while k < nload
  let cl = loads[k]
  alter @cload[capacitance] = cl
  let settle = 1e-9 + 5 * drive * cl
@STIMULUS@
  tran $&tmax $&tend 0 $&tmax
@MEASURE@
  destroy all
@PRINT@
  let k = k + 1
end
.endc
.end
