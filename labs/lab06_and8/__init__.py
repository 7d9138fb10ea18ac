"""Lab 6: an 8-input AND as a restructured tree and as a buffered tree."""
