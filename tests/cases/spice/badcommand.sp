bad control command
V1 a 0 1.8
R1 a 0 1k
.control
op
frobnicate 3
echo "@@ op va=$&v(a)"
.endc
.end
