kit = "sky130A"

[supply]
vdd = 1.8

[converter
bits = 4
