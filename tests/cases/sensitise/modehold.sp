* A hold that keeps the mode pin M but lets OUT through. M selects a strong
* stage beside the weak one, and the latch on M holds while HLD_H_N is low.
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

.subckt modehold OUT OE_N M HLD_H_N PAD VDD VSS
*.PININFO OUT:I OE_N:I M:I HLD_H_N:I PAD:B VDD:B VSS:B
Xhold HLD_H_N hold_n VDD VSS inv
Xm M HLD_H_N hold_n held_mode VDD VSS latch
Xmode held_mode mode_n VDD VSS inv
Xenable OE_N enable VDD VSS inv
Mna1 pu_n OUT x VSS nch w=4u l=1u
Mna2 x enable VSS VSS nch w=4u l=1u
Mpa1 pu_n OUT VDD VDD pch w=4u l=1u
Mpa2 pu_n enable VDD VDD pch w=4u l=1u
Mno1 pd OUT VSS VSS nch w=2u l=1u
Mno2 pd OE_N VSS VSS nch w=2u l=1u
Mpo1 pd OUT y VDD pch w=8u l=1u
Mpo2 y OE_N VDD VDD pch w=8u l=1u
Mpuw PAD pu_n VDD VDD pch w=2u l=4u
Mpdw PAD pd VSS VSS nch w=1u l=4u
Mpus PAD pu_n a VDD pch w=200u l=1u
Mpus2 a mode_n VDD VDD pch w=200u l=1u
Mpds PAD pd b VSS nch w=100u l=1u
Mpds2 b held_mode VSS VSS nch w=100u l=1u
.ends modehold
