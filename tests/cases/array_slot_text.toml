# Slots given as text

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
slots = ["a", "b"]
