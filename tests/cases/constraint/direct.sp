* whetau direct delay run @CELL@ for a constraint check at @CORNER@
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
let r_delay = 0
tran @TMAX@ @TEND@ 0 @TMAX@
meas tran m_delay trig @TRIG@ targ @TARG@
let r_delay = m_delay
destroy all
echo delay = $&r_delay
.endc
.end
