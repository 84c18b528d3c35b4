# A driver limits file whose row names a figure without its bench
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 2.5
temp = 27

[[spec]]
name = "collector_voltage"
figure = "vce_peak_v"
max = 1.6
