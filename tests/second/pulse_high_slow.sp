* ocd_dand2_1 high CLK pulse with 96.6 ps edges at tt
.lib cornerMOSlv.lib mos_tt
.include ocd_dand2_1.spice
.option rshunt=1e13
.temp 25

.param vdd = 1.2
.param slew = 0.0966n
.param ramp = {slew/0.6}
.param tclk = 1n
.param width = 0.1n

* A pulse narrower than the ramp becomes a V whose 50 % crossings are still width apart.
.param top = {min(width, ramp)/2 + ramp/2}
.param vtop = {top*vdd/ramp}

* cell, with A and B high
xcell z clk vdd vdd vdd vss ocd_dand2_1
cload z vss 1f
vvdd vdd 0 {vdd}
vvss vss 0 0

vclk clk 0 pwl(0 0 {tclk} 0 {tclk+top} {vtop} {tclk+top+max(width-ramp, 0)} {vtop}
+ {tclk+2*top+max(width-ramp, 0)} 0)

.control
set num_threads=1
tran 0.1p 3n 0 1p

* width as drawn, and the highest Z
meas tran t_rise WHEN v(clk)=0.6 RISE=1
meas tran t_fall WHEN v(clk)=0.6 FALL=1
meas tran z_max MAX v(z)

let clk_high = t_fall - t_rise
let z_peak = z_max/1.2
print clk_high
print z_peak
.endc
.end
