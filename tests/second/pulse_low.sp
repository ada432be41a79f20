* ocd_dbuf_1 min_pulse_width_low of CLK at tt, one width per run
.lib cornerMOSlv.lib mos_tt
.include ocd_dbuf_1.spice
.option rshunt=1e13
.temp 25

.param vdd = 1.2
.param slew = 0.0186n
.param ramp = {slew/0.6}
.param tclk = 0.5n
.param tlow = 4n
.param width = 0.1n

* A pulse narrower than the ramp becomes a V whose 50 % crossings are still width apart.
.param edge = {min(width, ramp)/2}
.param vbottom = {vdd/2 - edge*vdd/ramp}

* cell and load
xcell z clk a vdd vss ocd_dbuf_1
cload z vss 0.3p
vvdd vdd 0 {vdd}
vvss vss 0 0

* true evaluation, CLK low for width with A falling alongside, then false evaluation
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd} {tlow-ramp/2} {vdd} {tlow+edge} {vbottom}
+ {tlow+width-edge} {vbottom} {tlow+width+ramp/2} {vdd})
va a 0 pwl(0 {vdd} {tlow-ramp/2} {vdd} {tlow+ramp/2} 0)

.control
set num_threads=1
tran 1p 13n 0 5p

* Z at the end of the true evaluation
meas tran z_before FIND v(z) AT=3.98n

* width as drawn and Z 8 ns after the CLK rise
meas tran t_fall WHEN v(clk)=0.6 FALL=1
meas tran t_rise WHEN v(clk)=0.6 RISE=2
let t_end = t_rise + 8n
meas tran z_last FIND v(z) AT=$&t_end

let z_true = z_before/1.2
let z_end = z_last/1.2
let clk_low = t_rise - t_fall
print z_true
print z_end
print clk_low
.endc
.end
