# Array given as text

pitches = 1
pads = []
core = ["en"]

array = "abut"
