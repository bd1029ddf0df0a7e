* load with a nested include
.include nested.inc
R3 b 0 1meg
