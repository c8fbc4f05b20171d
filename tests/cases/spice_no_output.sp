operating point that writes no file
V1 in 0 0.7
R1 in mid 1k
R2 mid 0 1k
.control
op
print v(mid)
.endc
.end
