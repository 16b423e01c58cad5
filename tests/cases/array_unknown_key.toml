# Array with a key of its own

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
shared = ["bias"]
slots = [{tag = "a"}]
