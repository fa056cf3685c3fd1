kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/ulsca_typ_1p20V_25C.lib"]

[[corner]]
name = "ss"
process = "nokit"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
lib = ["lib/ulsca_slow_1p08V_125C.lib"]
