compatibility reset
B1 b 0 V = (-2)**1.5
R1 b 0 1k
.control
op
echo "@@ hsa vb=$&v(b)"
$reset
op
echo "@@ reset vb=$&v(b)"
.endc
.end
