* ocd_modl4_1 trial, CI to G4 and CLK to G4, tt 1.20 V 25 C
.lib cornerMOSlv.lib mos_tt
* run.py writes this netlist from ocd_modl4_1_trial.cdl with every M device turned into an
* X instance, because the kit's MOS models are subcircuits.
.include ocd_modl4_1_trial.spice
.temp 25
.option rshunt=1e13
.param vdd=1.20
.param ramp={96.6p/0.6}
.param load=0.0234p

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* CI rises after CLK
XCI ci_g1 ci_g2 ci_g3 ci_g4 clk ci vss vss vss vss vdd vdd vdd vdd vdd vss ocd_modl4_1_trial
CCI1 ci_g1 0 {load}
CCI2 ci_g2 0 {load}
CCI3 ci_g3 0 {load}
CCI4 ci_g4 0 {load}

* CI high before CLK rises
XCLK clk_g1 clk_g2 clk_g3 clk_g4 clk vdd vss vss vss vss vdd vdd vdd vdd vdd vss ocd_modl4_1_trial
CCLK1 clk_g1 0 {load}
CCLK2 clk_g2 0 {load}
CCLK3 clk_g3 0 {load}
CCLK4 clk_g4 0 {load}

* two cycles, measured on the second
VCLK clk 0 PWL(0 0 0.5n 0 {0.5n+ramp} {vdd} 5.5n {vdd} {5.5n+ramp} 0 8.5n 0 {8.5n+ramp} {vdd})
VCI ci 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0 9n 0 {9n+ramp} {vdd})

.control
set num_threads=1
tran 1p 14n 0 1p

meas tran delay_ci_g1 trig v(ci) val=0.60 rise=2 targ v(ci_g1) val=0.60 rise=2
meas tran delay_ci_g2 trig v(ci) val=0.60 rise=2 targ v(ci_g2) val=0.60 rise=2
meas tran delay_ci_g3 trig v(ci) val=0.60 rise=2 targ v(ci_g3) val=0.60 rise=2
meas tran delay_ci_g4 trig v(ci) val=0.60 rise=2 targ v(ci_g4) val=0.60 rise=2
meas tran delay_clk_g4 trig v(clk) val=0.60 rise=2 targ v(clk_g4) val=0.60 rise=2
meas tran g4_before_ci find v(ci_g4) at=8.95n
meas tran g4_before_clk find v(clk_g4) at=8.45n

echo "delay_ci_g1 = $&delay_ci_g1"
echo "delay_ci_g2 = $&delay_ci_g2"
echo "delay_ci_g3 = $&delay_ci_g3"
echo "delay_ci_g4 = $&delay_ci_g4"
echo "delay_clk_g4 = $&delay_clk_g4"
echo "g4_before_ci = $&g4_before_ci"
echo "g4_before_clk = $&g4_before_clk"
.endc
.end
