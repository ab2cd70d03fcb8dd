# Limits file with a broken table header
[[spec]
name = "gmf_bandwidth"
min = 100
