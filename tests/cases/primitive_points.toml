# Parameter grid of the layout primitives. Each point is wrapped in guard rings by poise_sigma.grid and
# judged alone in DRC and LVS by signoff/primitives.toml, whose cell list is written from this file.
# python -m poise_sigma.build --cell tests/cases/primitive_points.toml writes the bare primitives to build/.

# smallest, one finger
[[device]]
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1

# least size, four fingers
[[device]]
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 4

# typical
[[device]]
model = "nfet_01v8"
w = 1
l = 0.5
fingers = 4

# large
[[device]]
model = "nfet_01v8"
w = 5
l = 0.15
fingers = 16

# longest L we use
[[device]]
model = "nfet_01v8"
w = 1
l = 4
fingers = 4

# smallest, one finger
[[device]]
model = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 1

# least size, four fingers
[[device]]
model = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 4

# typical
[[device]]
model = "pfet_01v8"
w = 1
l = 0.5
fingers = 4

# large
[[device]]
model = "pfet_01v8"
w = 5
l = 0.15
fingers = 16

# longest L we use
[[device]]
model = "pfet_01v8"
w = 1
l = 4
fingers = 4

# smallest
[[input_pair]]
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 4

# the comparator's size
[[input_pair]]
model = "nfet_01v8"
w = 0.75
l = 2
fingers = 4

# no dummies
[[input_pair]]
model = "nfet_01v8"
w = 0.75
l = 2
fingers = 4
dummies = 0

# large, two dummies a side
[[input_pair]]
model = "nfet_01v8"
w = 2
l = 1
fingers = 16
dummies = 2

# longest L we use
[[input_pair]]
model = "nfet_01v8"
w = 1
l = 4
fingers = 4

# smallest
[[input_pair]]
model = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 4

# typical
[[input_pair]]
model = "pfet_01v8"
w = 0.75
l = 2
fingers = 4

# no dummies
[[input_pair]]
model = "pfet_01v8"
w = 0.75
l = 2
fingers = 4
dummies = 0

# large, two dummies a side
[[input_pair]]
model = "pfet_01v8"
w = 2
l = 1
fingers = 16
dummies = 2

# longest L we use
[[input_pair]]
model = "pfet_01v8"
w = 1
l = 4
fingers = 4

# smallest
[[cross_pair]]
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 4

# typical
[[cross_pair]]
model = "nfet_01v8"
w = 1
l = 0.5
fingers = 8

# large, two dummies a side
[[cross_pair]]
model = "nfet_01v8"
w = 2
l = 0.5
fingers = 16
dummies = 2

# longest L we use
[[cross_pair]]
model = "nfet_01v8"
w = 1
l = 4
fingers = 4

# smallest, the comparator's latch
[[cross_pair]]
model = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 4

# typical
[[cross_pair]]
model = "pfet_01v8"
w = 1
l = 0.5
fingers = 8

# large, two dummies a side
[[cross_pair]]
model = "pfet_01v8"
w = 2
l = 0.5
fingers = 16
dummies = 2

# longest L we use
[[cross_pair]]
model = "pfet_01v8"
w = 1
l = 4
fingers = 4

# smallest clear area
[[guard_ring]]
kind = "ptap"
width = 0.38
height = 0.38

# typical
[[guard_ring]]
kind = "ptap"
width = 5
height = 3

# long and flat
[[guard_ring]]
kind = "ptap"
width = 40
height = 2

# tall and narrow
[[guard_ring]]
kind = "ptap"
width = 2
height = 25

# large
[[guard_ring]]
kind = "ptap"
width = 100
height = 60

# smallest clear area
[[guard_ring]]
kind = "ntap"
width = 0.38
height = 0.38

# typical
[[guard_ring]]
kind = "ntap"
width = 5
height = 3

# long and flat
[[guard_ring]]
kind = "ntap"
width = 40
height = 2

# tall and narrow
[[guard_ring]]
kind = "ntap"
width = 2
height = 25

# large
[[guard_ring]]
kind = "ntap"
width = 100
height = 60

# nmos switch, nfet_01v8, smallest
[[switch]]
kind = "nmos"
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1

# nmos switch, nfet_01v8, typical
[[switch]]
kind = "nmos"
model = "nfet_01v8"
w = 5
l = 0.15
fingers = 1

# nmos switch, nfet_01v8, large
[[switch]]
kind = "nmos"
model = "nfet_01v8"
w = 20
l = 0.15
fingers = 1

# nmos switch, nfet_01v8_lvt, smallest
[[switch]]
kind = "nmos"
model = "nfet_01v8_lvt"
w = 0.42
l = 0.15
fingers = 1

# nmos switch, nfet_01v8_lvt, typical
[[switch]]
kind = "nmos"
model = "nfet_01v8_lvt"
w = 5
l = 0.15
fingers = 1

# nmos switch, nfet_01v8_lvt, large
[[switch]]
kind = "nmos"
model = "nfet_01v8_lvt"
w = 20
l = 0.15
fingers = 1

# pmos switch, pfet_01v8, smallest
[[switch]]
kind = "pmos"
model = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 1

# pmos switch, pfet_01v8, typical
[[switch]]
kind = "pmos"
model = "pfet_01v8"
w = 5
l = 0.15
fingers = 1

# pmos switch, pfet_01v8, large
[[switch]]
kind = "pmos"
model = "pfet_01v8"
w = 20
l = 0.15
fingers = 1

# tgate switch, nfet_01v8, smallest
[[switch]]
kind = "tgate"
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1

# tgate switch, nfet_01v8, typical
[[switch]]
kind = "tgate"
model = "nfet_01v8"
w = 5
l = 0.15
fingers = 1

# tgate switch, nfet_01v8, large
[[switch]]
kind = "tgate"
model = "nfet_01v8"
w = 20
l = 0.15
fingers = 1

# tgate switch, nfet_01v8_lvt, smallest
[[switch]]
kind = "tgate"
model = "nfet_01v8_lvt"
w = 0.42
l = 0.15
fingers = 1

# tgate switch, nfet_01v8_lvt, typical
[[switch]]
kind = "tgate"
model = "nfet_01v8_lvt"
w = 5
l = 0.15
fingers = 1

# tgate switch, nfet_01v8_lvt, large
[[switch]]
kind = "tgate"
model = "nfet_01v8_lvt"
w = 20
l = 0.15
fingers = 1

# the on-resistance row's cell: a mid-rail converter switch, 48 um in eight fingers
[[switch]]
kind = "nmos"
model = "nfet_01v8_lvt"
w = 6
l = 0.15
fingers = 8
drive = 2

# MiM array, smallest unit for two groups, 1 : 1
[[mim]]
ratios = [1, 1]
w = 2.23
l = 5.56
rows = 2
columns = 2

# MiM array, 1 : 1 with a ring of dummies
[[mim]]
ratios = [1, 1]
w = 6
l = 6
rows = 4
columns = 4
dummies = true

# MiM array, 1 : 4, oblong units
[[mim]]
ratios = [1, 4]
w = 12
l = 8
rows = 2
columns = 5

# MiM array, 1 : 4 with dummies, the modulator's C1 and C2 (4 and 16 units of 17.5 um)
[[mim]]
ratios = [1, 4]
w = 17.5
l = 17.5
rows = 4
columns = 5
dummies = true

# MiM array, three groups 1 : 1 : 2 with dummies
[[mim]]
ratios = [1, 1, 2]
w = 9
l = 9
rows = 4
columns = 4
dummies = true

# MiM array, one group, the modulator's VCM decoupling (3 units of 17.5 um)
[[mim]]
ratios = [1]
w = 17.5
l = 17.5
rows = 1
columns = 3

# xhigh_po pair, narrowest width, two segments each
[[resistor_pair]]
w = 0.35
l = 10
segments = 2
order = "ABBA"

# least length (0.51 um), one segment each
[[resistor_pair]]
w = 0.69
l = 0.51
segments = 1
order = "ABAB"

# typical, a width between the kit's fixed ones, odd count in ABAB
[[resistor_pair]]
w = 1
l = 20
segments = 3
order = "ABAB"

# typical, four segments each
[[resistor_pair]]
w = 2.85
l = 40
segments = 4
order = "ABBA"

# Rin and Rfb of the modulator: 100 squares each in two 286.5 um segments
[[resistor_pair]]
w = 5.73
l = 286.5
segments = 2
order = "ABBA"

# the same in ABAB
[[resistor_pair]]
w = 5.73
l = 286.5
segments = 2
order = "ABAB"

# Rin (A) and Rfb (B) as the sizing study trims them, Rfb 1 % long
[[resistor_pair]]
w = 5.73
l = 283.74
segments = 2
order = "ABBA"
l_b = 286.58

# R2 (A) and the VCM divider (B) of the modulator, with every inner node a port
[[resistor_pair]]
w = 0.69
l = 341.68
segments = 2
order = "ABBA"
taps = true
