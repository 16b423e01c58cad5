# Slot with a misspelt key

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
slots = [{tag = "a", mirrored = true}]
