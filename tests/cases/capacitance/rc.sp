* whetau pin capacitance by RC charging @CELL@ @PIN@ at @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.option @OPTIONS@

vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
vsrc src 0 pwl(0 0 2e-10 0 2.01e-10 @VDD@ 1.2e-9 @VDD@ 1.201e-9 0)
rin src @NET@ @RESISTANCE@
@SIDE@
@INSTANCE@
@OUTPUT_LOAD@

.control
set num_threads=1
echo nonce = @NONCE@
let vhalf = @VDD@ / 2
let r_rise = 0
let r_fall = 0
tran 0.5e-12 2.2e-9 0 0.5e-12
meas tran m_rise trig v(src) val=$&vhalf rise=1 targ v(@NET@) val=$&vhalf rise=1
meas tran m_fall trig v(src) val=$&vhalf fall=1 targ v(@NET@) val=$&vhalf fall=1
let r_rise = m_rise / (@RESISTANCE@ * ln(2))
let r_fall = m_fall / (@RESISTANCE@ * ln(2))
destroy all
echo rise_capacitance = $&r_rise
echo fall_capacitance = $&r_fall
.endc
.end
