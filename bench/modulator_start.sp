modulator_start: ctbpsd at the tuner's reset code 64, -6 dBFS tone near 4 MHz, 128 clocks
* ==============================================================================
* modulator_start.sp  Whole modulator at the tuner's reset code
* ==============================================================================

.include spice/ctbpsd.spice
* The tuner leaves reset at code 64, about 20% from the best code at slow
* and at fast, so the loop must stay within swing there before it is tuned.
.param code = 64
.include $ROOT/bench/modulator_circuit.inc

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7
save clk dout xdut.v1p xdut.v1n xdut.v2p xdut.v2n vsupply#branch
tran 0.1n $&tstop 0 0.25n
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let v2p = v(xdut.v2p)
let v2n = v(xdut.v2n)
let supply_current = i(vsupply)
wrdata modulator.txt clk dout v1p v1n v2p v2n supply_current
echo "tone_frequency $&fin" > settings.txt
echo "clock_rate $&fclk" >> settings.txt
echo "clocks $&clocks" >> settings.txt
echo "vdd $&supply" >> settings.txt
.endc

.end
