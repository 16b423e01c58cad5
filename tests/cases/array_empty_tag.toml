# Empty tag

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
slots = [{tag = ""}]
