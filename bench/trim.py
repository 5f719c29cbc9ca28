"""The trim code that the macro bench applies until the trim search picks one at each corner."""

# the only code inside the 60 to 150 mV window in the trim sweep at tt (134 mV, schematic)
FIXED_CODE = 0
