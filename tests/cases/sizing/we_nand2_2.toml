# Sizing case of we_nand2_2, a listed miss. Widths are from build/sizing.json
# (python -m wellsized.sizing); the devices are the two series NMOS.
# The cell draws every snapped finger twice, so derived and snapped are those of
# one we_nand2_1 device, and each input has two 0.655 um NMOS fingers.
cell = "we_nand2_2"
drive = 2

[[device]]
gate = "A"
kind = "nfet"
depth = 2
derived = 0.727
snapped = 0.655

[[device]]
gate = "B"
kind = "nfet"
depth = 2
derived = 0.727
snapped = 0.655
