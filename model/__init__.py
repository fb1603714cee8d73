"""Model of the column from its own block runs: trim transfer, regeneration, resolve delay, noise."""
