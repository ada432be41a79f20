* Short precharge: ocd_dor4_1 at ss with 0.3 pF, a true evaluation, a CLK low phase of 30 ps or 200 ps, then a false one
.lib cornerMOSlv.lib mos_ss
.include ../extracted/ocd_dor4_1.spice
.temp 125
.option rshunt=1e13

VDD vdd 0 1.08
VSS vss 0 0
XS zs clks a b c d vdd vss ocd_dor4_1
XL zl clkl a b c d vdd vss ocd_dor4_1
CS zs 0 0.3p
CL zl 0 0.3p

* A is high for the first evaluation and falls with CLK; CLK low for 30 ps (XS) or 200 ps (XL), 50 % to 50 %
VCLKS clks 0 PWL(0 0 0.5n 0 0.531n 1.08 6n 1.08 6.031n 0 6.030n 0 6.061n 1.08)
VCLKL clkl 0 PWL(0 0 0.5n 0 0.531n 1.08 6n 1.08 6.031n 0 6.200n 0 6.231n 1.08)
VA a 0 PWL(0 1.08 6n 1.08 6.031n 0)
VB b 0 0
VC c 0 0
VD d 0 0

.control
set num_threads=1
tran 10p 16n
meas tran short_low_z_v FIND v(zs) AT=15.9n
meas tran long_low_z_v FIND v(zl) AT=15.9n
.endc
.end
