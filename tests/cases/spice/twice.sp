tag printed twice
V1 a 0 1.8
R1 a 0 1k
.control
op
echo "@@ op va=$&v(a)"
echo "@@ op va=$&v(a)"
.endc
.end
