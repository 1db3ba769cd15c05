"""Independent re-simulation bench (gate j) and the datasheet bench.

A code path of its own: it writes its own ngspice decks and stimuli, reads the binary raw file itself and
makes its own measurements. It imports nothing from the characteriser (the rest of char/).
"""
