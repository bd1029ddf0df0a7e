* divider of the copied project
R1 a b 1k
R2 b 0 3k
