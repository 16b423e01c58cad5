# Array without its name

pitches = 1
pads = []
core = ["en"]

[[array]]
slots = [{tag = "a"}]
