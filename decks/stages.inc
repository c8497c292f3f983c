* STAGES
* Every block that leaves a stage moves to a higher number, which the bracket update relies on.
let loose = 0
let warm_loose = 1
let warm_tight = 2
let tight = 3
let pushout = 4
let passfail = 5
let probing = 6
