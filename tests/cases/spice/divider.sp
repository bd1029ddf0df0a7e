divider at $vdd V
.include $include
V1 a 0 $vdd
R1 a b 1k
R2 b 0 1k
.control
op
echo "@@ op vb=$&v(b) ia=$&i(v1)"
wrdata divider.txt v(b)
.endc
.end
