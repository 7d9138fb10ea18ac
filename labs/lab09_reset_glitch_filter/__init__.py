"""Lab 9: a reset glitch filter from static CMOS, its window at typ, slow and fast."""
