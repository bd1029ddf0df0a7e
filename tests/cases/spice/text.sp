value not a number
V1 a 0 1.8
R1 a 0 1k
.control
op
echo "@@ op va=high"
.endc
.end
