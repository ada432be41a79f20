* ocd_dbuf_1 rise transition of Z from A at tt, slew 0.0186 ns, load 1 fF
.lib cornerMOSlv.lib mos_tt
.include ocd_dbuf_1.spice
.option rshunt=1e13
.temp 25

.param vdd = 1.2
.param slew = 0.0186n
.param ramp = {slew/0.6}
.param tclk = 1n
.param tdata = {tclk+ramp/2+0.5n}

* cell and load
xcell z clk a vdd vss ocd_dbuf_1
cload z vss 1f
vvdd vdd 0 {vdd}
vvss vss 0 0

* CLK rises with A low, and A rises 0.5 ns after the CLK ramp ends
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd})
va a 0 pwl(0 0 {tdata} 0 {tdata+ramp} {vdd})

.control
set num_threads=1
tran 0.1p 2.5n 0 1p

* A as drawn, and Z up to the start of its ramp
meas tran a_slew TRIG v(a) VAL=0.24 RISE=1 TARG v(a) VAL=0.96 RISE=1
meas tran t_data WHEN v(a)=0.001 RISE=1
meas tran z_max MAX v(z) from=0 to=$&t_data

* Z from 20 to 80 % and at the end
meas tran z_transition TRIG v(z) VAL=0.24 RISE=1 TARG v(z) VAL=0.96 RISE=1
meas tran z_last FIND v(z) AT=2.4n

let z_start = z_max/1.2
let z_end = z_last/1.2
print a_slew
print z_start
print z_transition
print z_end
.endc
.end
