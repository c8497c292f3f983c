* The first edge of the arc, the related pin's or the constrained pin's, starts lead after
* tready whatever the offset, so no run spends time waiting for the window's earliest data edge.
* lead is 0 except in tests. Every corner is a double computed here, never a $& string.
* Each corner is moved by its own multiple of nudge (0.1 fs), and the two ramps' midpoints by the
* same 0.65 fs, so corners placed a round number of ps apart no longer lie a whole number of 2 ps
* steps apart. Where they did (the window's loose end at a related-pin slew of 1.335 ns), ngspice
* stopped 2e-22 s short of the later corner and aborted with 'Timestep too small'.
    let nudge = 1e-16
    let tclk = tready + lead + rclk / 2
    if (rd / 2 - dir * x) > rclk / 2
      let tclk = tready + lead + rd / 2 - dir * x
    end
    let tend = tclk + span
    let tedge = tclk + dir * x

* related pin: storing edge, back, measured edge (inverted for a latch that closes falling)
    let pwclk[0] = 0
    let pwclk[1] = clo
    let pwclk[2] = tstore - tfast / 2 + nudge
    let pwclk[3] = clo
    let pwclk[4] = tstore + tfast / 2 + 2 * nudge
    let pwclk[5] = chi
    let pwclk[6] = tstore + 3e-10 + 3 * nudge
    let pwclk[7] = chi
    let pwclk[8] = tstore + 3e-10 + tfast + 4 * nudge
    let pwclk[9] = clo
    let pwclk[10] = tclk - rclk / 2 + 5 * nudge
    let pwclk[11] = clo
    let pwclk[12] = tclk + rclk / 2 + 8 * nudge
    let pwclk[13] = chi
    alter @vrel[pwl] = pwclk

* constrained pin: storing level, prior level once the storing edge has passed, the arc's edge
    let pwd[0] = 0
    let pwd[1] = dstore * vdd
    let pwd[2] = tmove + 9 * nudge
    let pwd[3] = dstore * vdd
    let pwd[4] = tmove + tfast + 10 * nudge
    let pwd[5] = dprior * vdd
    let pwd[6] = tedge - rd / 2 + 6 * nudge
    let pwd[7] = dfrom * vdd
    let pwd[8] = tedge + rd / 2 + 7 * nudge
    let pwd[9] = dto * vdd
    alter @vpin[pwl] = pwd
