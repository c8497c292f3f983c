* A sharp clock edge stores data 1, the clock goes to its side level, and the related pin falls
* from m1 to clear the output.
  let tstart = ceil((tstore - tfast / 2) / tmax) * tmax
  let tdown1 = ceil((tstart + tfast + 3e-10) / tmax) * tmax
  let m1 = ceil((tdown1 + tfast + 3e-10 + settle) / tmax) * tmax
  let tend = ceil((m1 + ramp + settle) / tmax) * tmax

  let pwc = vector(12)
  let pwc[0] = 0
  let pwc[1] = 0
  let pwc[2] = tstart
  let pwc[3] = 0
  let pwc[4] = tstart + tfast
  let pwc[5] = vdd
  let pwc[6] = tdown1
  let pwc[7] = vdd
  let pwc[8] = tdown1 + tfast
  let pwc[9] = @CLOCK_LEVEL@ * vdd
  let pwc[10] = tend + 1e-9
  let pwc[11] = @CLOCK_LEVEL@ * vdd
  alter @vclock[pwl] = pwc

  let pwd = vector(4)
  let pwd[0] = 0
  let pwd[1] = vdd
  let pwd[2] = tend + 1e-9
  let pwd[3] = vdd
  alter @vdata[pwl] = pwd

  let pwr = vector(8)
  let pwr[0] = 0
  let pwr[1] = vdd
  let pwr[2] = m1
  let pwr[3] = vdd
  let pwr[4] = m1 + ramp
  let pwr[5] = 0
  let pwr[6] = tend + 1e-9
  let pwr[7] = 0
  alter @vrelated[pwl] = pwr
