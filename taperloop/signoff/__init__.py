"""Sign-off with the kit's own decks: DRC, LVS; XOR against the kit's cells; abutment."""
