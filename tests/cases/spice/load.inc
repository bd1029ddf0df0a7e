* load on the divider
R3 b 0 1meg
