* four sg13g2_a21o_1 chained as a carry, entered on A1, A2 and B1, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
.option rshunt=1e13
.param vdd=1.08
.param ramp={96.6p/0.6}
.param load=0.0234p
* input pin capacitances of sg13g2_a21o_1 from sg13g2_stdcell_slow_1p08V_125C.lib
.param cpin_a1=2.53334f cpin_a2=2.60367f cpin_b1=2.46070f

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* carry on A1, propagate A2 high, generate B1 low
XA1S1 a1_c1 a1_c0 vdd vss vdd vss sg13g2_a21o_1
XA1S2 a1_c2 a1_c1 vdd vss vdd vss sg13g2_a21o_1
XA1S3 a1_c3 a1_c2 vdd vss vdd vss sg13g2_a21o_1
XA1S4 a1_c4 a1_c3 vdd vss vdd vss sg13g2_a21o_1
CA1S1 a1_c1 0 {load-cpin_a1}
CA1S2 a1_c2 0 {load-cpin_a1}
CA1S3 a1_c3 0 {load-cpin_a1}
CA1S4 a1_c4 0 {load}

* carry on A2, A1 high, B1 low
XA2S1 a2_c1 vdd a2_c0 vss vdd vss sg13g2_a21o_1
XA2S2 a2_c2 vdd a2_c1 vss vdd vss sg13g2_a21o_1
XA2S3 a2_c3 vdd a2_c2 vss vdd vss sg13g2_a21o_1
XA2S4 a2_c4 vdd a2_c3 vss vdd vss sg13g2_a21o_1
CA2S1 a2_c1 0 {load-cpin_a2}
CA2S2 a2_c2 0 {load-cpin_a2}
CA2S3 a2_c3 0 {load-cpin_a2}
CA2S4 a2_c4 0 {load}

* carry on B1, A1 high and A2 low, so net1 also discharges the A stack's middle node
XB1S1 b1_c1 vdd vss b1_c0 vdd vss sg13g2_a21o_1
XB1S2 b1_c2 vdd vss b1_c1 vdd vss sg13g2_a21o_1
XB1S3 b1_c3 vdd vss b1_c2 vdd vss sg13g2_a21o_1
XB1S4 b1_c4 vdd vss b1_c3 vdd vss sg13g2_a21o_1
CB1S1 b1_c1 0 {load-cpin_b1}
CB1S2 b1_c2 0 {load-cpin_b1}
CB1S3 b1_c3 0 {load-cpin_b1}
CB1S4 b1_c4 0 {load}

* carry in
VA1 a1_c0 0 PWL(0 0 0.5n 0 {0.5n+ramp} {vdd} 3.5n {vdd} {3.5n+ramp} 0)
VA2 a2_c0 0 PWL(0 0 0.5n 0 {0.5n+ramp} {vdd} 3.5n {vdd} {3.5n+ramp} 0)
VB1 b1_c0 0 PWL(0 0 0.5n 0 {0.5n+ramp} {vdd} 3.5n {vdd} {3.5n+ramp} 0)

.control
set num_threads=1
tran 1p 6.5n 0 1p

meas tran delay_a1_rise trig v(a1_c0) val=0.54 rise=1 targ v(a1_c4) val=0.54 rise=1
meas tran delay_a1_fall trig v(a1_c0) val=0.54 fall=1 targ v(a1_c4) val=0.54 fall=1
meas tran delay_a2_rise trig v(a2_c0) val=0.54 rise=1 targ v(a2_c4) val=0.54 rise=1
meas tran delay_a2_fall trig v(a2_c0) val=0.54 fall=1 targ v(a2_c4) val=0.54 fall=1
meas tran delay_b1_rise trig v(b1_c0) val=0.54 rise=1 targ v(b1_c4) val=0.54 rise=1
meas tran delay_b1_fall trig v(b1_c0) val=0.54 fall=1 targ v(b1_c4) val=0.54 fall=1

echo "delay_a1_rise = $&delay_a1_rise"
echo "delay_a1_fall = $&delay_a1_fall"
echo "delay_a2_rise = $&delay_a2_rise"
echo "delay_a2_fall = $&delay_a2_fall"
echo "delay_b1_rise = $&delay_b1_rise"
echo "delay_b1_fall = $&delay_b1_fall"
.endc
.end
