* Two latches behind an output stage: q keeps OUT and e keeps OE_N while
* HLD_H_N is low, so the pad shows what was written before the hold.
.model nch nmos level=1 vto=0.6 kp=200u
.model pch pmos level=1 vto=-0.6 kp=100u

.subckt latch D G GB Q VDD VSS
Mpn D G Q VSS nch w=4u l=1u
Mpp D GB Q VDD pch w=8u l=1u
Mk1n QB Q VSS VSS nch w=1u l=4u
Mk1p QB Q VDD VDD pch w=2u l=4u
Mk2n Q QB VSS VSS nch w=1u l=4u
Mk2p Q QB VDD VDD pch w=2u l=4u
.ends latch

.subckt inv A Y VDD VSS
Mn Y A VSS VSS nch w=2u l=1u
Mp Y A VDD VDD pch w=4u l=1u
.ends inv

.subckt twolatch OUT OE_N HLD_H_N SLOW PAD VDD VSS
*.PININFO OUT:I OE_N:I HLD_H_N:I SLOW:I PAD:B VDD:B VSS:B
Xhold HLD_H_N hold_n VDD VSS inv
Xq OUT HLD_H_N hold_n q VDD VSS latch
Xe OE_N HLD_H_N hold_n e VDD VSS latch
Xenable e e_n VDD VSS inv
Mna1 pu_n q x VSS nch w=4u l=1u
Mna2 x e_n VSS VSS nch w=4u l=1u
Mpa1 pu_n q VDD VDD pch w=4u l=1u
Mpa2 pu_n e_n VDD VDD pch w=4u l=1u
Mno1 pd q VSS VSS nch w=2u l=1u
Mno2 pd e VSS VSS nch w=2u l=1u
Mpo1 pd q y VDD pch w=8u l=1u
Mpo2 y e VDD VDD pch w=8u l=1u
Mpu PAD pu_n VDD VDD pch w=200u l=1u
Mpd PAD pd VSS VSS nch w=100u l=1u
Mslow s SLOW VSS VSS nch w=1u l=1u
Rslow s VDD 1meg
.ends twolatch
