* load for section tt
c1 mid 0 1p
