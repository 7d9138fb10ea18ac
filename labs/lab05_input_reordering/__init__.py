"""Lab 5: input reordering (critical input nearest the output)."""
