# Two arrays of one name

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
slots = [{tag = "a"}]

[[array]]
name = "abut"
slots = [{tag = "a"}, {tag = "b", flipped = true}]
