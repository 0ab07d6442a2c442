"""Layout primitives and blocks of a one-transistor dynamic RAM."""
