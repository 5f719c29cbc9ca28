"""The trim code that the macro bench applies until the trim search picks one at each corner."""

# the search keeps its first passing code plus one, so code 1 is the least it can pick
FIXED_CODE = 1
