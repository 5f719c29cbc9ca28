"""The trim code that the macro bench applies until the trim search picks one at each corner."""

# the smallest split of the trim sweep at tt, since no code reaches the 60 to 150 mV window yet
FIXED_CODE = 0
