# Array without its slots

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
