"""Lab 3: complex gate sized shortest-path-first and worst-path-first."""
