* ocd_dbuf_1 min_pulse_width_high of CLK at tt, one width per run
.lib cornerMOSlv.lib mos_tt
.include ocd_dbuf_1.spice
.option rshunt=1e13
.temp 25

.param vdd = 1.2
.param slew = 0.0186n
.param ramp = {slew/0.6}
.param tclk = 1n
.param width = 0.1n

* A pulse narrower than the ramp becomes a peak whose 50 % crossings are still width apart.
.param edge = {min(width, ramp)/2}
.param vtop = {vdd/2 + edge*vdd/ramp}

* cell and load
xcell z clk a vdd vss ocd_dbuf_1
cload z vss 1f
vvdd vdd 0 {vdd}
vvss vss 0 0

* A held high, CLK high for width
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+edge} {vtop} {tclk+width-edge} {vtop}
+ {tclk+width+ramp/2} 0)
va a 0 {vdd}

.control
set num_threads=1
tran 1p 3n 0 5p

* highest Z from the CLK rise to the end of the run
meas tran z_max MAX v(z) from=1n to=3n
meas tran t_rise WHEN v(clk)=0.6 RISE=1
meas tran t_fall WHEN v(clk)=0.6 FALL=1

let z_peak = z_max/1.2
let clk_high = t_fall - t_rise
print z_peak
print clk_high
.endc
.end
