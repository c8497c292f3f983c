* D holds the stored value, moves to the prior value while the clock is low, and makes the
* constrained edge at tclk + dir * x. Every corner is a double computed here, never a $& string.
    let tedge = tclk + dir * x
    let pwd[0] = 0
    let pwd[1] = dstore * vdd
    let pwd[2] = tstore + 3.5e-10
    let pwd[3] = dstore * vdd
    let pwd[4] = tstore + 3.5e-10 + tfast
    let pwd[5] = dprior * vdd
    let pwd[6] = tedge - rd / 2
    let pwd[7] = dfrom * vdd
    let pwd[8] = tedge + rd / 2
    let pwd[9] = dto * vdd
    alter @vd[pwl] = pwd
