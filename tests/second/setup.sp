* ocd_dbuf_1 setup_rising fall constraint on A at tt, one offset per run
.lib cornerMOSlv.lib mos_tt
.include ocd_dbuf_1.spice
.option rshunt=1e13
.temp 25

.param vdd = 1.2
.param slew = 0.0186n
.param ramp = {slew/0.6}
.param tclk = 1n
.param tclkfall = 3n
.param setup = 0n

* cell and load
xcell z clk a vdd vss ocd_dbuf_1
cload z vss 1f
vvdd vdd 0 {vdd}
vvss vss 0 0

* A high through precharge, falls setup before the CLK rise
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd} {tclkfall-ramp/2} {vdd} {tclkfall+ramp/2} 0)
va a 0 pwl(0 {vdd} {tclk-setup-ramp/2} {vdd} {tclk-setup+ramp/2} 0)

.control
set num_threads=1
tran 1p 4n 0 5p

* highest Z from the CLK rise to the start of the CLK fall
meas tran z_max MAX v(z) from=1n to=2.98n
let z_peak = z_max/1.2
print z_peak
.endc
.end
