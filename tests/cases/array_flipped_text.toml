# Flip given as text

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
slots = [{tag = "a"}, {tag = "c", flipped = "yes"}]
