* ocd_dbuf_1 hold_rising fall constraint on A at tt, one offset per run
.lib cornerMOSlv.lib mos_tt
.include ocd_dbuf_1.spice
.option rshunt=1e13
.temp 25

.param vdd = 1.2
.param slew = 0.0186n
.param ramp = {slew/0.6}
.param tclk = 1n
.param tclkfall = 3n
.param hold = 0n

* cell and load
xcell z clk a vdd vss ocd_dbuf_1
cload z vss 1f
vvdd vdd 0 {vdd}
vvss vss 0 0

* A high at the CLK rise, falls hold after it
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd} {tclkfall-ramp/2} {vdd} {tclkfall+ramp/2} 0)
va a 0 pwl(0 {vdd} {tclk+hold-ramp/2} {vdd} {tclk+hold+ramp/2} 0)

.control
set num_threads=1
tran 1p 4n 0 5p

* Z just before the CLK fall starts
meas tran z_last FIND v(z) AT=2.98n
let z_end = z_last/1.2
print z_end
.endc
.end
