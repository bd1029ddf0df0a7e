exit status one
V1 a 0 1.8
R1 a 0 1k
.control
op
echo "@@ op va=$&v(a)"
quit 1
.endc
.end
