cpu load: a divider and a long control loop
V1 a 0 1.8
R1 a b 1k
R2 b 0 1k
.control
op
let n = 0
while n < 60000
  let n = n + 1
end
echo "@@ load n=$&n"
.endc
.end
