* The lets up to tclk are those of decks/tau_stimulus.inc, so a slave run places its capture edge
* and data edge exactly where a master run does. The capture pulse then ends width after the
* capture edge (50% to 50%), so that the master is still near balance when CLK falls and the
* slave closes on an undecided value. The clock stays low to the end of the run.
    let rclk = 2e-11
    let rdata = 2e-11
    let nudge = 1e-16
    let tstore = 1e-10
    let tmove = 4.5e-10
    let xearly = -3.5e-10
    let xlate = 5e-11

* capture edge, data edge, closing edge and run end
    let tclk = tmove + rdata + ready - xearly + rdata / 2
    let tedge = tclk + x
    let tcapture = tclk + 6.5 * nudge
    let tdata = tedge + 6.5 * nudge
    let tfall = tclk + width + 9.5 * nudge
    let tend = tfall + rclk / 2 + settle

* clock: storing pulse, then the capture pulse
    let pwclk = vector(18)
    let pwclk[0] = 0
    let pwclk[1] = 0
    let pwclk[2] = tstore - rclk / 2 + nudge
    let pwclk[3] = 0
    let pwclk[4] = tstore + rclk / 2 + 2 * nudge
    let pwclk[5] = vdd
    let pwclk[6] = tstore + 3e-10 + 3 * nudge
    let pwclk[7] = vdd
    let pwclk[8] = tstore + 3e-10 + rclk + 4 * nudge
    let pwclk[9] = 0
    let pwclk[10] = tclk - rclk / 2 + 5 * nudge
    let pwclk[11] = 0
    let pwclk[12] = tclk + rclk / 2 + 8 * nudge
    let pwclk[13] = vdd
    let pwclk[14] = tclk + width - rclk / 2 + 9 * nudge
    let pwclk[15] = vdd
    let pwclk[16] = tclk + width + rclk / 2 + 10 * nudge
    let pwclk[17] = 0
    alter @vclk[pwl] = pwclk

* data: the stored level through the storing pulse, the old level, then the measured edge
    let pwdata = vector(10)
    let pwdata[0] = 0
    let pwdata[1] = dstore * vdd
    let pwdata[2] = tmove + 9 * nudge
    let pwdata[3] = dstore * vdd
    let pwdata[4] = tmove + rdata + 10 * nudge
    let pwdata[5] = dfrom * vdd
    let pwdata[6] = tedge - rdata / 2 + 6 * nudge
    let pwdata[7] = dfrom * vdd
    let pwdata[8] = tedge + rdata / 2 + 7 * nudge
    let pwdata[9] = dto * vdd
    alter @vdata[pwl] = pwdata
