# One point of the memcap limits' form, fs at 125 C and 1.98 V (the hot supply point
# of the units step), for the fit that tests/cases/size_agreement.csv quotes
kind = "analog"
kit = "sky130"

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.98
temp = 125
