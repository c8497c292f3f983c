* A sharp storing edge leaves the output low, then the measured edges of the related pin, from m1
* and m2, capture data 1 and data 0. The data pin moves a hold time after the related pin falls, so a
* latch keeps its value, and a lead time before the next edge, so a scan or enable mux settles.
  let tstart = ceil((tstore - tfast / 2) / tmax) * tmax
  let tdown1 = ceil((tstart + tfast + 3e-10) / tmax) * tmax
  let tmove1 = ceil((tdown1 + tfast + hold) / tmax) * tmax
  let m1 = ceil((tmove1 + tfast + lead + settle) / tmax) * tmax
  let tdown2 = ceil((m1 + ramp + settle) / tmax) * tmax
  let tmove2 = ceil((tdown2 + tfast + hold) / tmax) * tmax
  let m2 = ceil((tmove2 + tfast + lead) / tmax) * tmax
  let tend = ceil((m2 + ramp + settle) / tmax) * tmax

  let pwr = vector(22)
  let pwr[0] = 0
  let pwr[1] = 0
  let pwr[2] = tstart
  let pwr[3] = 0
  let pwr[4] = tstart + tfast
  let pwr[5] = vdd
  let pwr[6] = tdown1
  let pwr[7] = vdd
  let pwr[8] = tdown1 + tfast
  let pwr[9] = 0
  let pwr[10] = m1
  let pwr[11] = 0
  let pwr[12] = m1 + ramp
  let pwr[13] = vdd
  let pwr[14] = tdown2
  let pwr[15] = vdd
  let pwr[16] = tdown2 + tfast
  let pwr[17] = 0
  let pwr[18] = m2
  let pwr[19] = 0
  let pwr[20] = m2 + ramp
  let pwr[21] = vdd
  alter @vrelated[pwl] = pwr

  let pwd = vector(10)
  let pwd[0] = 0
  let pwd[1] = 0
  let pwd[2] = tmove1
  let pwd[3] = 0
  let pwd[4] = tmove1 + tfast
  let pwd[5] = vdd
  let pwd[6] = tmove2
  let pwd[7] = vdd
  let pwd[8] = tmove2 + tfast
  let pwd[9] = 0
  alter @vdata[pwl] = pwd
