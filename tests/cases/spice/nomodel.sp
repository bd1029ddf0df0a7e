missing model
V1 a 0 1.8
M1 a a 0 0 nosuchmodel W=1u L=1u
.control
op
echo "@@ op va=$&v(a)"
.endc
.end
