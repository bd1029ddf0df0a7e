slow control loop
V1 a 0 1.8
R1 a 0 1k
.control
let n = 0
while n < 100000
  let n = n + 1
end
echo "@@ done n=$&n"
.endc
.end
