# Array with no slot

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
slots = []
