* ocd_dbuf_1 internal energy of the CLK rise with A = 1 at tt, slew 0.0186 ns, load 1 fF
.lib cornerMOSlv.lib mos_tt
.include ocd_dbuf_1.spice
.option rshunt=1e13
.temp 25

.param vdd = 1.2
.param slew = 0.0186n
.param ramp = {slew/0.6}
.param tclk = 1n
.param tclkfall = 3n

* cell and load
xcell z clk a vdd vss ocd_dbuf_1
cload z vss 1f
vvdd vdd 0 {vdd}
vvss vss 0 0

* A held high, so Z rises with CLK
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd} {tclkfall-ramp/2} {vdd} {tclkfall+ramp/2} 0)
va a 0 {vdd}

.control
set num_threads=1
tran 1p 4n 0 5p
let supply = -i(vvdd)

* supply charge over the event window, 0.9 ns to 2.4 ns
meas tran q_window INTEG supply from=0.9n to=2.4n

* leakage current in the quiet states either side of it
meas tran i_before AVG supply from=0.4n to=0.9n
meas tran i_after AVG supply from=2.4n to=2.9n
meas tran z_last FIND v(z) AT=2.4n

let leakage = 1.2*(i_before + i_after)/2*1.5e-9
let rise_energy = 1.2*q_window - leakage - 1e-15*1.2*1.2
let z_end = z_last/1.2
print leakage
print rise_energy
print z_end
.endc
.end
