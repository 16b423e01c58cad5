# Array of kit cells alone

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "kit"
slots = [{tag = "k", cell = "sg13g2_IOPadIn"}, {tag = "f", cell = "sg13g2_Filler200"}]
