* The related pin rises from m1 and falls from m2, and the output follows it.
  let m1 = ceil((tstore + 6e-10 + settle) / tmax) * tmax
  let m2 = ceil((m1 + ramp + settle + 3e-10) / tmax) * tmax
  let tend = ceil((m2 + ramp + settle) / tmax) * tmax

  let pwr = vector(12)
  let pwr[0] = 0
  let pwr[1] = 0
  let pwr[2] = m1
  let pwr[3] = 0
  let pwr[4] = m1 + ramp
  let pwr[5] = vdd
  let pwr[6] = m2
  let pwr[7] = vdd
  let pwr[8] = m2 + ramp
  let pwr[9] = 0
  let pwr[10] = tend + 1e-9
  let pwr[11] = 0
  alter @vrelated[pwl] = pwr
