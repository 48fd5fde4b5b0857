* Gate charge on the retimer's DECISION input and on the comparator bench's load, for the same edges
.param vdd=1.8
.include retimer.spice

VDD vdd 0 {vdd}
VSS vss 0 0
VLOAD load 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)

* Q rises 5 ns after one rising edge of CLK and falls 5 ns after the next, as the comparator's does.
VRETIMER decision 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
VBENCH q 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
XRETIMER decision clk retimer_feedback retimer_dout vdd vss retimer
BENCH_LOAD

.option klu

.control
tran 10p 100n 0 10p
meas tran retimer_rising integ i(VRETIMER) from=29.9n to=31n
meas tran bench_rising integ i(VBENCH) from=29.9n to=31n
meas tran retimer_falling integ i(VRETIMER) from=79.9n to=81n
meas tran bench_falling integ i(VBENCH) from=79.9n to=81n
let retimer_rising_ff = -retimer_rising / 1.8 * 1e15
let bench_rising_ff = -bench_rising / 1.8 * 1e15
let retimer_falling_ff = retimer_falling / 1.8 * 1e15
let bench_falling_ff = bench_falling / 1.8 * 1e15
print retimer_rising_ff bench_rising_ff retimer_falling_ff bench_falling_ff
.endc
.end
