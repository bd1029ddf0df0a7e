* An undriven latch behind an output stage: S sets it and R resets it, and
* with both low it keeps its state, which a solve from zero cannot know.
.model nch nmos level=1 vto=0.6 kp=200u
.model pch pmos level=1 vto=-0.6 kp=100u

.subckt srlatch S R PAD VDD VSS
*.PININFO S:I R:I PAD:B VDD:B VSS:B
Mn1 qb q VSS VSS nch w=1u l=1u
Mp1 qb q VDD VDD pch w=2u l=1u
Mn2 q qb VSS VSS nch w=1u l=1u
Mp2 q qb VDD VDD pch w=2u l=1u
Mset qb S VSS VSS nch w=8u l=1u
Mreset q R VSS VSS nch w=8u l=1u
Mpu PAD qb VDD VDD pch w=50u l=1u
Mpd PAD qb VSS VSS nch w=25u l=1u
.ends srlatch
