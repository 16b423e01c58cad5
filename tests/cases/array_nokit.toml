# Slot holding a cell that nothing describes

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "kit"
slots = [{tag = "k", cell = "nokit"}, {tag = "a"}]
