# Sizing case of we_oai21_1, a listed miss. Widths are from build/sizing.json
# (python -m wellsized.sizing); the devices are the three NMOS, each in a two-stack
# (B1 in series with A1 or A2).
cell = "we_oai21_1"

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
