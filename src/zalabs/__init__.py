"""zalabs: graded standard-cell layout labs for IHP SG13G2."""
