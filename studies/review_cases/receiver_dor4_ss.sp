* Receiver held near the driver's VM: ocd_dor4_1 at ss, its input A at 0.54 V during evaluate
.lib cornerMOSlv.lib mos_ss
.include ../extracted/ocd_dor4_1.spice
.temp 125
.option rshunt=1e13

VDD vdd 0 1.08
VSS vss 0 0
XR z clk a b c d vdd vss ocd_dor4_1
CZ z 0 1f

* precharge until 1 ns, then evaluate with A held at 0.54 V from 1.5 ns
VCLK clk 0 PWL(0 0 1n 0 1.05n 1.08)
VA a 0 PWL(0 0 1.5n 0 1.55n 0.54)
VB b 0 0
VC c 0 0
VD d 0 0

.control
set num_threads=1
tran 10p 6n
meas tran receiver_z_v FIND v(z) AT=5.9n
meas tran receiver_x_v FIND v(xr.x) AT=5.9n
.endc
.end
