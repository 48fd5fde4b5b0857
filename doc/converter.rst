Converter
=========

The converter is not built yet. This page holds the rules that its design must follow, beside the plan's
description of the 2:1 series-parallel stage (poise-sigma architecture, "Converter").

Phases from transistors
-----------------------

The phase and non-overlap generator is a transistor-level cell inside the converter, supplied from VIN, in the
same release as the switches. The bench drives only the converter's clock input, so the generator's current
and the gate-drive current of every switch inverter are counted in the efficiency.

A bench that makes the phases with XSPICE models and drives the gate inverters through d_dac bridges would
take that power from outside VIN. At 100 uA the output power is about 87 uW, and the 70 % row then allows
124 uW, or 69 uA from 1.8 V. The load takes 50 uA of that, which leaves 19 uA for every loss. The sixteen
gate-inverter inputs alone take about 2.9 uA at 20 MHz (5 fF each), and 60 fF of switched nodes in a
four-cell non-overlap generator another 2.2 uA. A converter with 17 uA of counted losses would read 72 % on
such a bench and about 67 % on the chip.

Interleaving
------------

Each cell changes phase twice per clock period, half a period apart. Four cells started a quarter period
apart therefore change phase in pairs (cells 1 and 3 together, cells 2 and 4 together), and VOUT is refreshed
only every 12.5 ns at 20 MHz. The ripple is then 100 uA x 12.5 ns / (40 pF + 20 pF) = 20.8 mV, above the
20 mV row before the slow corner and the dead time add to it.

The four cells are driven an eighth of a period apart (0, 6.25, 12.5 and 18.75 ns at 20 MHz), so that one
cell changes phase every 6.25 ns. The same capacitors then give about 10 mV. The ripple bench compares its
figure with the hand value I x T / (8 C), where T is the clock period and C the output and flying
capacitance together.
