# Cell without arrays

pitches = 1
pads = []
core = ["en"]

