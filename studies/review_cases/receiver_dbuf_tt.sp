* Receiver held near the driver's VM: ocd_dbuf_1 at tt, its input A at 0.6 V during evaluate
.lib cornerMOSlv.lib mos_tt
.include ../extracted/ocd_dbuf_1.spice
.temp 25
.option rshunt=1e13

VDD vdd 0 1.2
VSS vss 0 0
XR z clk a vdd vss ocd_dbuf_1
CZ z 0 1f

* precharge until 1 ns, then evaluate with A held at 0.6 V from 1.5 ns
VCLK clk 0 PWL(0 0 1n 0 1.05n 1.2)
VA a 0 PWL(0 0 1.5n 0 1.55n 0.6)

.control
set num_threads=1
tran 10p 6n
meas tran receiver_z_v FIND v(z) AT=5.9n
meas tran receiver_x_v FIND v(xr.x) AT=5.9n
.endc
.end
