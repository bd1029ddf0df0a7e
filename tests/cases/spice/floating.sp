floating node
V1 a 0 1.8
R1 a b 1k
C1 b c 1p
.control
op
echo "@@ op vc=$&v(c)"
.endc
.end
