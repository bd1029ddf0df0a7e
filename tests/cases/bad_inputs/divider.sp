divider case
V1 a 0 1.8
R1 a b 1k
R2 b 0 1G
.control
op
echo "@@ op vb=$&v(b) ia=$&i(V1)"
.endc
.end
