magic
tech sky130A
magscale 1 2
timestamp 1700000000
use leaf  leaf_0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 100 100
use middle  middle_0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 100 100
<< end >>
