* STAGES
* Every block that leaves a stage moves to a higher number, which the bracket update relies on.
let loose = 0
let warm_loose = 1
let late_loose = 2
let warm_tight = 3
let tight = 4
let pushout = 5
let passfail = 6
let probing = 7
