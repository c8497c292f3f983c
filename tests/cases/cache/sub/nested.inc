* divider bottom half
r2 mid 0 1k
