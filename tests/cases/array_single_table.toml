# Array given as a single table

pitches = 1
pads = []
core = ["en"]

[array]
name = "abut"
slots = [{tag = "a"}]
