# poise-sigma

poise-sigma is a Python library of SKY130 layout primitives, drawn with klayout.db, and the blocks of a
sensor interface built from them: a passive second-order sigma-delta modulator after Roy and Baker ("A Passive
2nd-Order Sigma-Delta Modulator for Low-Power Analog-to-Digital Conversion"), moved to 1.8 V and a 20 MHz clock
for a 20 kHz band, with a sinc3 decimator, and a 2:1 switched-capacitor step-down converter beside it.

Each primitive is a function that draws a cell and writes its SPICE subcircuit from the same parameters. The
blocks are assembled from the primitives, so every layout and netlist is built from source.

## Status

| Part | State |
|---|---|
| MOS primitives: multi-finger device (nfet_01v8, nfet_01v8_lvt, pfet_01v8), input pair, cross-coupled pair, guard rings | built; every grid point passes drc, lvs and pex alone |
| switch cells (NMOS, PMOS, transmission gate, each with its gate inverter) | built; every grid point passes drc, lvs and pex alone, and the on-resistance row passes at all nine corners |
| primitive grid and signoff/primitives.toml | built; the input pair's offset row passes over 30 samples |
| clocked comparator (layout, schematic, bench) | built; its drc, lvs and pex items and its resolve-time row pass at all nine corners after extraction, and its planted input-length fault is caught at ss_125 |
| guard-ring check (`make rings`) and its two planted faults | built; the comparator's two rings pass and both faults (ring deleted, ring open) are caught |
| interdigitated xhigh_po resistor pair | built; its six grid points pass drc, lvs and pex alone, its resistance row passes, and its ratio row passes over signoff's 300 samples but fails on two other draws of 300 (open on signoff/pending) |
| MiM unit array (common centroid, optional dummy ring) | built; its five grid points pass drc, lvs and pex alone, its unit-capacitance row passes at all nine corners, and its planted spacing fault is caught |
| sizing study (`make sizing`): transfer functions, numpy loop, sinc3 model, spectrum code, chosen values | built; the chosen values in poise_sigma/sizing/values.toml keep every margin over nine corners in the numpy loop, and the loop agrees with ngspice on the paper's ramp within 0.17 % of VDD |
| modulator loop (layout, schematic, retimer, supply bench) | built; drc, lvs and pex pass for the modulator, the comparator and the retimer, the area and supply rows and our own feedback-edge rows (spread and delay) pass at all nine corners after extraction, and the clock-via and MiM-spacing faults are caught |
| loop settings: settings check (benches/settings_check.py), sine record (benches/sine.sp), comparator decision sweep (benches/decision_sweep.py), period cost | built; every loop bench runs at trtol 1 with a step limit of one period; the supply bench and the sine record agree with reltol 1e-4 on the extracted modulator, and the schematic fails the check by 13 dB, so it runs at reltol 1e-4 (doc/modulator.rst) |
| modulator's gain and linearity benches (benches/gain.sp, benches/linearity.sp, post script benches/dc_post.py) and the long-Rfb fault | built; the gain row passes at all nine corners after extraction (0.38 to 0.86 %) and over 30 samples at tt_27 (at most 0.92 %), the long-Rfb fault is caught (20.6 to 21.3 %), the linearity stretch row reads 0.03 to 0.07 % at its three corners, and the numpy loop fed the extracted R and C reads 0.2 to 0.6 % less gain error, which is not yet explained (doc/modulator.rst) |
| sinc3 decimator (rtl/sinc3.v), its Icarus tests and its Verilator library for d_cosim | built; the RTL gives the sinc3 model's words in Icarus, and the co-simulated words equal the model's on the recorded bitstream at all nine corners (doc/decimator.rst) |
| modulator's sndr bench (benches/sndr.sp, post script benches/sndr_post.py), its runs outside signoff (benches/sndr_runs.py, `make sndr-long`) and the numpy loop's spread | built; SNDR 62.4 to 67.2 dB and THD the same with its sign at all nine corners after extraction, every word equal to the sinc3 model's, inside the numpy loop's spread or at most 2.7 dB below it; the long form outside CI reads 60.8 to 67.7 dB, within the numpy loop's spread or 0.4 dB under it; on the extraction with wire resistance the bench needs reltol 1e-4 (doc/modulator.rst) |
| 2:1 switched-capacitor converter (four stages, transistor phase generator, layout, bench, signoff/converter.toml) | built; drc, lvs and pex pass for the converter and its three sub-cells, and our own rows (VOUT at least 0.8 V and start-up to 0.8 V within 1 us at 100 uA, the phases' dead time, order and stage delays) pass at all nine corners after extraction; ripple 4.8 to 9.0 mV against the 20 mV stretch row; efficiency 40.5 to 43.7 % against the 70 % stretch row, open on signoff/pending (doc/converter.rst) |
| crossing study (study/corners.toml, study/modulator.toml, study/converter.toml, study/crossings.py, `make crossings`; study/classic.py) | run outside CI at seven crossings of process, temperature, supply (1.62 to 1.98 V) and passives; the loop, the converter's VOUT and start-up and the classic-library runs hold their rows; the comparator's resolve time, the feedback spread and the converter's phase rows miss at supply extremes (open on signoff/pending; tables in the blocks' notes) |
| views | not built yet |

signoff/pending lists every open item with its reason. doc/primitives.rst describes the primitives and their
grid, doc/switch.rst the switch cells, doc/resistor.rst the resistor pair, doc/mim.rst the MiM array,
doc/input_pair.rst the input pair's offset, doc/comparator.rst the comparator, doc/sizing.rst the sizing study,
doc/modulator.rst the modulator as laid out, doc/decimator.rst the decimator, doc/converter.rst the converter and
doc/design_review.rst the project's review of the plan.

## Set-up

The project needs a machine with the SKY130 kit under `$PDK_ROOT`, ngspice (with its XSPICE code models and
the vlnggen script), Magic, Netgen, KLayout, Icarus Verilog, Verilator with a C++ compiler, and the sign-off
command `signoff` on the path. `signoff` is the project's sign-off: it runs DRC, LVS, extraction and the
benches over the specification's corners. Only a run whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure is still on signoff/pending.

On a fresh machine, two commands build and test everything:

```
make          # every GDS and SPICE netlist and the decimator's d_cosim library into build/, in a virtual environment .venv
make test     # the guard-ring check, unit tests in parallel, then signoff run on signoff/primitives.toml, signoff/modulator.toml and signoff/converter.toml
make sizing   # the sizing study, about 20 minutes on one core; it rewrites the values and doc/sizing/
make picture  # the modulator's layout as doc/modulator/layout.png
make extracted-rc  # the modulator extracted with wire resistance too, into build/extracted_rc
make sndr-long     # the sndr bench's long form at nine corners beside the numpy loop, about 35 minutes of ngspice a corner
make converter-load     # the converter's efficiency, VOUT and ripple against the load at tt_27, into doc/converter
make converter-picture  # the converter's layout as doc/converter/layout.png
make crossings    # the crossing study outside CI, one bench at a time with JOBS runs at once, and its tables in the blocks' notes
```

`.ci/run` installs the Debian packages it needs, runs `make test` and prints signoff/pending.

## Layout

| Folder | Contents |
|---|---|
| poise_sigma/ | technology table, drawing helpers, the row placer and channel router (route.py), the primitive grid (grid.py), the guard-ring check (rings.py) and the layout picture (picture.py) |
| poise_sigma/primitives/ | MOS devices and pairs, guard rings, switch cells, the resistor pair, the MiM array |
| poise_sigma/blocks/ | the comparator, the retimer (retiming flip-flop, feedback driver, DOUT buffer), the modulator, the converter and its phase generator, with the list of devices that each block's guard rings must enclose |
| poise_sigma/sizing/ | the loop model, the sinc3 model, the spectrum code, the derivation and the sizing study, with the chosen values (values.toml) and the corner passives (passives.toml) that the study writes |
| rtl/ | the sinc3 decimator in Verilog |
| benches/ | ngspice benches, run by signoff on the extracted cells; benches/sizing/ holds the study's decks |
| signoff/ | the locked specification, the project's configurations and the open list |
| tests/ | unit tests; tests/cases holds inputs written here (the primitive grid among them), tests/faults the planted faults |
| doc/ | design notes |
