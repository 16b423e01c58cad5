# Array name with a capital

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "Abut"
slots = [{tag = "a"}]
