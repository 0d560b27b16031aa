* a deck
