* whetau constraint criteria testbench
vr r 0 0
rr r 0 1k

.control
echo nonce = @NONCE@
op
let vdd = @VDD@
let qexp = @QEXP@
let qstore = @QSTORE@
let change = @CHANGE@
let ocross = @CROSS@
let oback = @BACK@
let omax = @VMAX@
let omin = @VMIN@
let railtol = @RAIL@
let pushmax = @PUSHOUT@
let tol = @TOLERANCE@
let qpre = @QPRE@
let qend = @QEND@
let tcq = @TCQ@
let tcqref = @TCQREF@
let po_a = @POA@
let po_b = @POB@
let pf_a = @PFA@
let pf_b = @PFB@
let pf_seen = @PFSEEN@
let store_ok = 1
let pass_pf = 0
let pass_po = 0
let po_closed = 0
let pf_closed = 0
@CRITERIA@
@CLOSED@
echo dipped = $&dipped
echo disturbance = $&dist
echo store = $&store_ok
echo passfail = $&pass_pf
echo pushout = $&pass_po
echo pushout_closed = $&po_closed
echo passfail_closed = $&pf_closed
.endc
.end
