* A pad whose only pull is a plain 5 kOhm resistor to VDD, switched by OUT
* through an ideal switch, for a hand check of the drive strength.
.model ideal sw vt=1.65 vh=0.1 ron=1m roff=1t

.subckt pull5k OUT PAD VDD VSS
*.PININFO OUT:I PAD:B VDD:B VSS:B
Sout PAD mid OUT VSS ideal
Rpull mid VDD 5k
.ends pull5k
