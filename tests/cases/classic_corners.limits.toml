# Corners that the classic library can't give: a process it has no section for, and passives it has no file for.
kind = "analog"
kit = "sky130"

[[corner]]
name = "nokit_27"
process = "nokit"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_middle"
process = "ss"
vdd = 1.8
temp = 27
res = "middle"
cap = "middle"

[[corner]]
name = "ss_res_only"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
