"""Lab 2: NAND2 delay over the six input transitions of the lecture."""
