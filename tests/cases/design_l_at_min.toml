# Refused: the nfet unit is 0.15 um long, the kit's minimum.
# Inputs of the sizing, the netlister and the layout generator.
kit = "sky130A"

[supply]
vdd = 1.8

[converter]
bits = 4
max_units = 16

[unit.nfet]
w = 3.0
l = 0.15

[unit.pfet]
w = 3.0
l = 0.35

[corners]
names = [
    "tt_1v80_27", "tt_1v71_m40", "tt_1v89_85",
    "ss_1v71_m40", "ss_1v71_85", "ff_1v71_85",
    "ff_1v89_85", "sf_1v71_m40", "fs_1v89_85",
]
