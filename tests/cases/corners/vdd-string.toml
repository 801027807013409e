[[corner]]
name = "ss_125C_1v60"
process = "ss"
vdd = "1.6"
temp = 125
lib = ["lib/ugard__ss_125C_1v60.lib"]
