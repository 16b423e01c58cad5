# Schematic that writes no netlist

print("elaborating bp_silent")
