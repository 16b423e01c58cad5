# Tag with a capital and a digit

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
slots = [{tag = "A1"}]
