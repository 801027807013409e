# A line that is not key = value.
[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd 1.8
temp = 25
lib = ["lib/ugard__tt_025C_1v80.lib"]
