R4 b 0 2meg
