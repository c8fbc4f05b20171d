wrdata of a vector that does not exist
V1 in 0 0.7
R1 in mid 1k
R2 mid 0 1k
.control
op
wrdata missing_vector.dat v(nosuch)
.endc
.end
