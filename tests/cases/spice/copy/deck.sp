copied deck
.include models/load.inc
.lib models/corners.lib fast
V1 a 0 1.8
R1 a b 1k
.end
