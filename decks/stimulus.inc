* The constrained pin holds its storing level, moves to the prior level once the storing edge
* has passed, and makes the constrained edge at tclk + dir * x. Every corner is a double computed here, never a $& string.
    let tedge = tclk + dir * x
    let pwd[0] = 0
    let pwd[1] = dstore * vdd
    let pwd[2] = tmove
    let pwd[3] = dstore * vdd
    let pwd[4] = tmove + tfast
    let pwd[5] = dprior * vdd
    let pwd[6] = tedge - rd / 2
    let pwd[7] = dfrom * vdd
    let pwd[8] = tedge + rd / 2
    let pwd[9] = dto * vdd
    alter @vpin[pwl] = pwd
