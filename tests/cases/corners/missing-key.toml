# The second corner has no temp.
[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/ugard__tt_025C_1v80.lib"]

[[corner]]
name = "ss_125C_1v60"
process = "ss"
vdd = 1.6
lib = ["lib/ugard__ss_125C_1v60.lib"]
