"""Lab 8: a reset synchroniser, asynchronous assert and synchronous release, at typ, slow and fast."""
