# Slot table left open

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
slots = [{tag = "a", flipped = true]
