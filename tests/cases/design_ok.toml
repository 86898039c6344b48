kit = "sky130A"

[supply]
vdd = 1.8

[converter]
bits = 4
max_units = 16

[unit.nfet]
w = 3.0
l = 0.35

[unit.pfet]
w = 2.0
l = 0.5

[corners]
names = ["tt_1v80_27", "ss_1v71_m40"]
