* Stand-in modulator whose DOUT is a fixed stream, for the decimator in d_cosim
* STREAM is a source of DOUT: a level for all ones or all zeros, or a pulse that moves just after each falling
* edge of CLK.
.subckt modulator vin clk dout vcm vdd vss
Vstream dout vss STREAM
Rvcm vcm vss 1meg
Rx x vss 1meg
Ry y vss 1meg
Rin vin vss 1meg
.ends
