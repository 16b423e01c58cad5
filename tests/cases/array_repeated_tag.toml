# Two slots with one tag

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
slots = [{tag = "a"}, {tag = "a", flipped = true}]
