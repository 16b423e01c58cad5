# groups of budget_case.spice, idle case
[[group]]
name = "pair"
instances = ["xamp_*"]

[[group]]
name = "loads"
instances = ["xload_a", "xload_b"]

[[group]]
name = "rest"
instances = ["xr_*", "xq_a", "xhelp", "xunit"]

[pelgrom]
pair = "pair"
loads = "loads"
