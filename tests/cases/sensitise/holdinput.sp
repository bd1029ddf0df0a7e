* The two-latch case with a receiver behind a third latch, which keeps the
* mode pin M while HLD_H_N is low. IN follows the pad only while the held
* mode is high. SPICE names are not case-sensitive, so no node is called m.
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

.subckt nand A B Y VDD VSS
Mn1 Y A x VSS nch w=4u l=1u
Mn2 x B VSS VSS nch w=4u l=1u
Mp1 Y A VDD VDD pch w=4u l=1u
Mp2 Y B VDD VDD pch w=4u l=1u
.ends nand

.subckt holdinput OUT OE_N M HLD_H_N PAD IN VDD VSS
*.PININFO OUT:I OE_N:I M:I HLD_H_N:I PAD:B IN:O VDD:B VSS:B
Xhold HLD_H_N hold_n VDD VSS inv
Xq OUT HLD_H_N hold_n q VDD VSS latch
Xe OE_N HLD_H_N hold_n e VDD VSS latch
Xm M HLD_H_N hold_n held_mode VDD VSS latch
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
Xreceiver PAD held_mode in_n VDD VSS nand
Xin in_n IN VDD VSS inv
.ends holdinput
