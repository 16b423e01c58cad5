# Bias cell beside bp_term and kit pad cells

pitches = 1
pads = []
core = ["en"]

[[array]]
name = "abut"
slots = [
    {tag = "a", flipped = true},
    {tag = "s", cell = "bp_term"},
    {tag = "b"},
]

[[array]]
name = "kit"
slots = [
    {tag = "k", cell = "sg13g2_IOPadIn"},
    {tag = "a"},
    {tag = "f", cell = "sg13g2_Filler200"},
]
