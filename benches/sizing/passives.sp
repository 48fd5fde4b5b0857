* Passives at a corner: xhigh_po resistors at 0.9 V with 10 mV across, their body and the MiM unit by AC
.param common=0.9 across=0.01
.csparam drive_hz=1e3

* Each resistor k runs from high_k to low_k with its body on 0 V, and both its sources carry the AC
* drive, so the AC current is the body's alone. The runner writes the resistors and the MiM size.
* The drive is slow so that the segments' own resistance does not hide the inner nodes' capacitance,
* which at 1 MHz read 0.15 % low for the two 100 kOhm segments of Rin.
.include devices.spice

VMIM top 0 dc 0 ac 1
XMIM top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}

.control
op
let k = 1
while k <= resistors
  set index = "$&k"
  let resistance_ohm = (v(high_$index) - v(low_$index)) / i(vlow_$index)
  print resistance_ohm
  let k = k + 1
end

ac lin 1 $&drive_hz $&drive_hz
let k = 1
while k <= resistors
  set index = "$&k"
  let body_ff = -imag(i(vhigh_$index) + i(vlow_$index)) / (2 * pi * drive_hz) * 1e15
  print body_ff
  let k = k + 1
end
let mim_ff = -imag(i(vmim)) / (2 * pi * drive_hz) * 1e15
print mim_ff
rusage
.endc
.end
