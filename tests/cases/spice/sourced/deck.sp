sourced script
V1 a 0 1
R1 a 0 1k
.control
source scripts/outer.sp
op
.endc
.end
