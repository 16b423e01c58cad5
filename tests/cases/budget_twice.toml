# groups of budget_case.spice, twice case
[[group]]
name = "pair"
instances = ["xamp_*"]

[[group]]
name = "loads"
instances = ["xload_a", "xamp_b"]

[[group]]
name = "rest"
instances = ["xr_*", "xq_a", "xhelp", "xunit"]

[pelgrom]
pair = "pair"
loads = "loads"
