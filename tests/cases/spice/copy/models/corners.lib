* two sections, the fast one calling the slow one
.lib slow
R5 b 0 3meg
.endl slow
.lib fast
.lib corners.lib slow
R6 b 0 4meg
.endl fast
