# A trial grid beside the primitive grid: resistor pairs whose B is shorter or longer than A, near the
# lengths where B's top links must move, and two one-group MiM arrays. It is not in signoff's cell list.
# python -m poise_sigma.grid tests/cases/length_trial_points.toml build/trial writes the cells, and a
# configuration that includes signoff/primitives.limits.toml and build/trial/grid/cells.toml, with
# build/trial's layouts and schematics as its library, judges them.

[[resistor_pair]]
w = 0.69
l = 20
segments = 2
order = "ABBA"
l_b = 20.005

[[resistor_pair]]
w = 0.69
l = 20
segments = 2
order = "ABBA"
l_b = 20.3

[[resistor_pair]]
w = 0.69
l = 20
segments = 2
order = "ABBA"
l_b = 19.7

[[resistor_pair]]
w = 0.69
l = 20
segments = 2
order = "ABBA"
l_b = 20.56

[[resistor_pair]]
w = 0.69
l = 20
segments = 2
order = "ABBA"
l_b = 19.44

[[resistor_pair]]
w = 0.69
l = 20
segments = 2
order = "ABBA"
l_b = 20.8

[[resistor_pair]]
w = 0.69
l = 20
segments = 2
order = "ABBA"
l_b = 19.2

[[resistor_pair]]
w = 0.69
l = 20
segments = 2
order = "ABBA"
l_b = 21.12

[[resistor_pair]]
w = 0.69
l = 20
segments = 2
order = "ABBA"
l_b = 18.88

[[resistor_pair]]
w = 0.69
l = 20
segments = 2
order = "ABBA"
l_b = 24

[[resistor_pair]]
w = 1
l = 20
segments = 3
order = "ABAB"
l_b = 20.3
taps = true

[[resistor_pair]]
w = 1
l = 20
segments = 3
order = "ABAB"
l_b = 19.7
taps = true

[[resistor_pair]]
w = 1
l = 20
segments = 3
order = "ABAB"
l_b = 20.8
taps = true

[[resistor_pair]]
w = 1
l = 20
segments = 3
order = "ABAB"
l_b = 19.2
taps = true

[[resistor_pair]]
w = 0.69
l = 20
segments = 4
order = "ABBA"
l_b = 20.8
taps = true

[[resistor_pair]]
w = 0.69
l = 0.51
segments = 2
order = "ABAB"
l_b = 1.31
taps = true

[[resistor_pair]]
w = 0.69
l = 1.31
segments = 2
order = "ABBA"
l_b = 0.51

[[resistor_pair]]
w = 5.73
l = 283.74
segments = 2
order = "ABBA"
l_b = 340.49

[[resistor_pair]]
w = 5.73
l = 283.74
segments = 2
order = "ABBA"
l_b = 286.58
taps = true

[[mim]]
ratios = [1]
w = 6
l = 6
rows = 2
columns = 2
dummies = true

[[mim]]
ratios = [1]
w = 2.23
l = 2.36
rows = 3
columns = 3
