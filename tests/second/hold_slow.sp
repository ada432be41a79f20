* ocd_dand2_1 hold of A against CLK at tt on 96.6 ps edges, one fall of A per run
.lib cornerMOSlv.lib mos_tt
.include ocd_dand2_1.spice
.option rshunt=1e13
.temp 25

.param vdd = 1.2
.param slew = 0.0966n
.param ramp = {slew/0.6}
.param tclk = 1n
.param high = 1.5n
.param tclkfall = {tclk+ramp+high}
.param tafall = 1.1n

* cell and load, B held high
xcell z clk a vdd vdd vss ocd_dand2_1
cload z vss 1f
vvdd vdd 0 {vdd}
vvss vss 0 0

* A high at the CLK rise and falling around tafall, CLK flat for high between its ramps
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd} {tclkfall-ramp/2} {vdd} {tclkfall+ramp/2} 0)
va a 0 pwl(0 {vdd} {tafall-ramp/2} {vdd} {tafall+ramp/2} 0)

.control
set num_threads=1
tran 1p 5n 0 1p

* edges as drawn
meas tran clk_rise WHEN v(clk)=0.6 RISE=1
meas tran clk_fall WHEN v(clk)=0.6 FALL=1
meas tran a_fall WHEN v(a)=0.6 FALL=1

* Z where CLK starts to fall
meas tran z_last FIND v(z) WHEN v(clk)=1.199 FALL=1

let z_end = z_last/1.2
print clk_rise
print clk_fall
print a_fall
print z_end
.endc
.end
