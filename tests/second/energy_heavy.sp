* ocd_dor4_1 internal energy of the CLK rise with D = 1 at ss, slew 0.0186 ns, load 300 fF
.lib cornerMOSlv.lib mos_ss
.include ocd_dor4_1.spice
.option rshunt=1e13
.temp 125

.param vdd = 1.08
.param slew = 0.0186n
.param ramp = {slew/0.6}
.param tclk = 1n
.param tclkfall = 31n

* cell and load
xcell z clk a b c d vdd vss ocd_dor4_1
cload z vss 300f
vvdd vdd 0 {vdd}
vvss vss 0 0

* D held high, so Z rises with CLK
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd} {tclkfall-ramp/2} {vdd} {tclkfall+ramp/2} 0)
va a 0 0
vb b 0 0
vc c 0 0
vd d 0 {vdd}

.control
set num_threads=1
tran 10p 30.5n 0 10p
let supply = -i(vvdd)

* 29 ns after the edge the load is settled, so the supply current there is leakage
meas tran q_window INTEG supply from=0.9n to=30n
meas tran i_after AVG supply from=29.5n to=30n
meas tran z_last FIND v(z) AT=30n

let leakage = 1.08*i_after*29.1e-9
let rise_energy = 1.08*q_window - leakage - 300e-15*1.08*1.08
let z_end = z_last/1.08
print leakage
print rise_energy
print z_end
.endc
.end
