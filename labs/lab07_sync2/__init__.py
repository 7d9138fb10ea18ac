"""Lab 7: a two-flop synchroniser, its first stage's tau and the MTBF."""
