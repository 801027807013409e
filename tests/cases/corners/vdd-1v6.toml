# One corner at 1.6 V, with trailing comments, checked against 1.60 and 1.65 V headers.
[[corner]]   # the slow corner
name = "ss_125C_1v60"
process = "ss"
vdd = 1.6    # volts
temp = 125
lib = ["lib/ugard__ss_125C_1v60.lib", ]
