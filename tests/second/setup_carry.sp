* ocd_modl4_1 setup of GEN2 against CLK at ss with CI = GEN1 = 0 and PROP3 = PROP4 = 1, one offset per run
.lib cornerMOSlv.lib mos_ss
.include ocd_modl4_1.spice
.option rshunt=1e13
.temp 125

.param vdd = 1.08
.param slew = 0.0186n
.param ramp = {slew/0.6}
.param tclk = 1n
.param high = 1.5n
.param tclkfall = {tclk+ramp+high}
.param setup = 0n

* cell and loads, PROP3 and PROP4 high, CI, GEN1, GEN3, GEN4, PROP1 and PROP2 low
xcell g1 g2 g3 g4 clk vss vss gen2 vss vss vss vss vdd vdd vdd vss ocd_modl4_1
cg1 g1 vss 1f
cg2 g2 vss 1f
cg3 g3 vss 1f
cg4 g4 vss 1f
vvdd vdd 0 {vdd}
vvss vss 0 0

* GEN2 high through precharge, falls setup before the CLK rise
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} {vdd} {tclkfall-ramp/2} {vdd} {tclkfall+ramp/2} 0)
vgen2 gen2 0 pwl(0 {vdd} {tclk-setup-ramp/2} {vdd} {tclk-setup+ramp/2} 0)

.control
set num_threads=1

* ngspice 45 aborts this netlist on its last step when the run stops at 3, 3.2 or 3.5 ns
* (timestep too small at the stop time), so the run goes on to 4 ns.
tran 1p 4n 0 1p

* edges as drawn
meas tran clk_rise WHEN v(clk)=0.54 RISE=1
meas tran gen2_fall WHEN v(gen2)=0.54 FALL=1

* highest G2, G3 and G4 from the start to where CLK starts to fall
meas tran t_end WHEN v(clk)=1.079 FALL=1
meas tran g2_max MAX v(g2) from=0 to=$&t_end
meas tran g3_max MAX v(g3) from=0 to=$&t_end
meas tran g4_max MAX v(g4) from=0 to=$&t_end

let g2_peak = g2_max/1.08
let g3_peak = g3_max/1.08
let g4_peak = g4_max/1.08
print clk_rise
print gen2_fall
print g2_peak
print g3_peak
print g4_peak
.endc
.end
