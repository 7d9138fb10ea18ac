"""Lab 4: NAND4 progressive sizing checked against an Elmore estimate."""
