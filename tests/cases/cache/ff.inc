* load for section ff
c1 mid 0 2p
