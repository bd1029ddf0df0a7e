voltage source loop
V1 a 0 1.8
V2 a 0 1.0
R1 a 0 1k
.control
op
echo "@@ op va=$&v(a)"
.endc
.end
