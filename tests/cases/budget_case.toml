# groups of budget_case.spice
[[group]]
name = "pair"
instances = ["xamp_*"]

[[group]]
name = "loads"
instances = ["xload_a"]

[[group]]
name = "rest"
instances = ["xr_*", "xq_a", "xhelp", "xunit"]

[pelgrom]
pair = "pair"
loads = "loads"
