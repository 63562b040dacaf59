# Sizing case of we_aoi22_1, a listed miss. Widths are from build/sizing.json
# (python -m wellsized.sizing); the devices are the four series NMOS of the
# A1 & A2 and B1 & B2 branches.
cell = "we_aoi22_1"

[[device]]
gate = "A1"
kind = "nfet"
depth = 2
derived = 0.727
snapped = 0.655

[[device]]
gate = "A2"
kind = "nfet"
depth = 2
derived = 0.727
snapped = 0.655

[[device]]
gate = "B1"
kind = "nfet"
depth = 2
derived = 0.727
snapped = 0.655

[[device]]
gate = "B2"
kind = "nfet"
depth = 2
derived = 0.727
snapped = 0.655
