"""Lab 1: NAND2 / NOR2 duals."""
