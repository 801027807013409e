[[corner]]
name = "tt_n40C_1v80"
process = "tt"
vdd = 1.8
temp = -40C
lib = ["lib/ugard__tt_n40C_1v80.lib"]
