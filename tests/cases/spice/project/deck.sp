copied project
.include $project/netlist.inc
V1 a 0 1.2
.control
unset ngbehavior
source $project/reset.sp
op
echo "@@ op vb=$&v(b)"
.endc
.end
