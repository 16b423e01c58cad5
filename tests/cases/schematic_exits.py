# Schematic that stops with an error

import sys

print("elaborating bp_fail")
print("bp_fail: port nokit_en is not connected", file=sys.stderr)
sys.exit(3)
