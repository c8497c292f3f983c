* known loads for the capacitance decks

.subckt plain a
c1 a 0 2f
.ends

* draws 1 fF more while its pin rises than while it falls
.subckt oneway a
c1 a 0 1f
b1 a 0 i = 0.5f * (ddt(v(a)) + abs(ddt(v(a))))
.ends

* time constant of 50 ps, so most of its charge arrives after a 50 ps ramp
.subckt late a
r1 a b 50k
c1 b 0 1f
.ends
