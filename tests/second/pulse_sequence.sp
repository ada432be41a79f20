* ocd_dor4_1 low CLK pulse after a true evaluation with every input high, at tt
.lib cornerMOSlv.lib mos_tt
.include ocd_dor4_1.spice
.option rshunt=1e13
.temp 25

.param vdd = 1.2
.param slew = 0.0186n
.param ramp = {slew/0.6}
.param tclk = 0.5n
.param tlow = 4.5n
.param width = 0.1n

* A pulse narrower than the ramp becomes a V whose 50 % crossings are still width apart.
.param edge = {min(width, ramp)/2}
.param vbottom = {vdd/2 - edge*vdd/ramp}

* cell at both ends of the load range
xlight zl clk a a a a vdd vss ocd_dor4_1
xheavy zh clk a a a a vdd vss ocd_dor4_1
cl zl vss 1f
ch zh vss 0.3p
vvdd vdd 0 {vdd}
vvss vss 0 0

* 4 ns of true evaluation with A to D high, CLK low for width while they fall, then a
* false evaluation of 27 ns with every input low
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd} {tlow-ramp/2} {vdd} {tlow+edge} {vbottom}
+ {tlow+width-edge} {vbottom} {tlow+width+ramp/2} {vdd})
va a 0 pwl(0 {vdd} {tlow-ramp/2} {vdd} {tlow+ramp/2} 0)

.control
set num_threads=1
tran 1p 32n 0 2p

* Z at the end of the true evaluation
meas tran zl_before FIND v(zl) AT=4.4n
meas tran zh_before FIND v(zh) AT=4.4n

* width as drawn and Z 27 ns after the CLK rise
meas tran t_fall WHEN v(clk)=0.6 FALL=1
meas tran t_rise WHEN v(clk)=0.6 RISE=2
let t_end = t_rise + 27n
meas tran zl_last FIND v(zl) AT=$&t_end
meas tran zh_last FIND v(zh) AT=$&t_end

let z_true = min(zl_before, zh_before)/1.2
let z_light = zl_last/1.2
let z_heavy = zh_last/1.2
let clk_low = t_rise - t_fall
print z_true
print z_light
print z_heavy
print clk_low
.endc
.end
