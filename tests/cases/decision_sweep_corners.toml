# Made-up corners: one at a supply of its own, one of a process that the kit has no models for, and four garbled.

[[corner]]
name = "tt_27_1v5"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "nokit_27"
process = "nokit"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_27_no_supply"
process = "tt"
temp = 27

[[corner]]
name = "tt_27_worded_supply"
process = "tt"
vdd = "high"
temp = 27

[[corner]]
name = "tt_27_no_supply_at_all"
process = "tt"
vdd = 0
temp = 27

[[corner]]
name = "tt_27_twice"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_27_twice"
process = "tt"
vdd = 1.7
temp = 27
