# groups of tx_budget_case.spice, tx_budget_tail_unknown case
[[group]]
name = "bias cell"
instances = ["xbias"]

[[group]]
name = "unit gate"
instances = ["xunit_gate"]
hand = "copy"

[[group]]
name = "local diode"
instances = ["xdiode_*"]
hand = "copy"

[[group]]
name = "pair"
instances = ["xpair_*"]

[[group]]
name = "loads"
instances = ["xload_*"]

[[group]]
name = "reference resistor"
instances = ["xr_reference_*"]
hand = "resistor"

[[group]]
name = "shifters"
instances = ["xshift", "xdata_shift"]
still = true

[pelgrom]
pair = "pair"
loads = "loads"
tail = "gate"
