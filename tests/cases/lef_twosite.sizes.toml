# Size table of the synthetic test cell drawn by tests/cases/lef_twosite.gds.py
cell = "dp_testinv_1"
family = "testinv"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
outputs = ["Y"]
clocks = []
unit_nmos = 0.42
unit_pmos = 1.0

[[device]]
name = "MN"
type = "nfet_01v8"
drain = "Y"
gate = "A"
source = "VGND"
bulk = "VNB"
l = 0.15
w = 0.42
fingers = 1
finger_w = 0.42

[[device]]
name = "MP"
type = "pfet_01v8_hvt"
drain = "Y"
gate = "A"
source = "VPWR"
bulk = "VPB"
l = 0.15
w = 1.0
fingers = 2
finger_w = 0.5
