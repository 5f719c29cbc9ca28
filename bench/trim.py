"""The trim code that the macro bench applies until the trim search picks one at each corner."""

# picked from the trim sweep at tt: the first code of at least 50 mV, plus one step
FIXED_CODE = 3
