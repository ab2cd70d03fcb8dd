# One point of the memcap limits' form, ff at 125 C and 1.98 V (the hot supply point
# of the units step), for the fit that tests/cases/size_agreement.csv quotes
kind = "analog"
kit = "sky130"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
