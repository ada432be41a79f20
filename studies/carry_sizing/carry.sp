* ocd_modl4_1 sizing, CI to G1..G4, CLK to G4 and a false evaluation
* run.py writes corner.inc (corner, supply and the Liberty loads) and the sized netlist
* beside this deck. The netlist has every M device as an X instance, because the kit's
* MOS models are subcircuits.
.include corner.inc
.include ocd_modl4_1_sized.spice
.option rshunt=1e13
.param ramp={96.6p/0.6}
* the supply reaches the control section as supply, because vdd there is the node voltage
.csparam supply={vdd}

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* CI rises after CLK
XCI ci_g1 ci_g2 ci_g3 ci_g4 clk ci vss vss vss vss vdd vdd vdd vdd vdd vss ocd_modl4_1_sized
CCI1 ci_g1 0 {load_sum}
CCI2 ci_g2 0 {load_sum}
CCI3 ci_g3 0 {load_sum}
CCI4 ci_g4 0 {load_out}

* CI high through precharge
XCLK clk_g1 clk_g2 clk_g3 clk_g4 clk vdd vss vss vss vss vdd vdd vdd vdd vdd vss ocd_modl4_1_sized
CCLK1 clk_g1 0 {load_sum}
CCLK2 clk_g2 0 {load_sum}
CCLK3 clk_g3 0 {load_sum}
CCLK4 clk_g4 0 {load_out}

* false evaluation, CI low with every PROP high
XFALSE false_g1 false_g2 false_g3 false_g4 clk vss vss vss vss vss vdd vdd vdd vdd vdd vss ocd_modl4_1_sized
CFALSE1 false_g1 0 {load_sum}
CFALSE2 false_g2 0 {load_sum}
CFALSE3 false_g3 0 {load_sum}
CFALSE4 false_g4 0 {load_out}

* two cycles, measured on the second
VCLK clk 0 PWL(0 0 0.5n 0 {0.5n+ramp} {vdd} 5.5n {vdd} {5.5n+ramp} 0 8.5n 0 {8.5n+ramp} {vdd})
VCI ci 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 6n {vdd} {6n+ramp} 0 9n 0 {9n+ramp} {vdd})

.control
set num_threads=1
tran 1p 14n 0 1p
let half = supply / 2

meas tran delay_ci_g1 trig v(ci) val=$&half rise=2 targ v(ci_g1) val=$&half rise=2
meas tran delay_ci_g2 trig v(ci) val=$&half rise=2 targ v(ci_g2) val=$&half rise=2
meas tran delay_ci_g3 trig v(ci) val=$&half rise=2 targ v(ci_g3) val=$&half rise=2
meas tran delay_ci_g4 trig v(ci) val=$&half rise=2 targ v(ci_g4) val=$&half rise=2
meas tran delay_clk_g4 trig v(clk) val=$&half rise=2 targ v(clk_g4) val=$&half rise=2
meas tran g4_before_ci find v(ci_g4) at=8.95n
meas tran g4_before_clk find v(clk_g4) at=8.45n

* the false evaluation is watched for the whole second evaluate phase (5.4 ns)
meas tran false_g1 max v(false_g1) from=8.5n to=14n
meas tran false_g2 max v(false_g2) from=8.5n to=14n
meas tran false_g3 max v(false_g3) from=8.5n to=14n
meas tran false_g4 max v(false_g4) from=8.5n to=14n
meas tran false_x1 min v(xfalse.x1) from=8.5n to=14n
meas tran false_x2 min v(xfalse.x2) from=8.5n to=14n
meas tran false_x3 min v(xfalse.x3) from=8.5n to=14n
meas tran false_x4 min v(xfalse.x4) from=8.5n to=14n

echo "delay_ci_g1 = $&delay_ci_g1"
echo "delay_ci_g2 = $&delay_ci_g2"
echo "delay_ci_g3 = $&delay_ci_g3"
echo "delay_ci_g4 = $&delay_ci_g4"
echo "delay_clk_g4 = $&delay_clk_g4"
echo "g4_before_ci = $&g4_before_ci"
echo "g4_before_clk = $&g4_before_clk"
echo "false_g1 = $&false_g1"
echo "false_g2 = $&false_g2"
echo "false_g3 = $&false_g3"
echo "false_g4 = $&false_g4"
echo "false_x1 = $&false_x1"
echo "false_x2 = $&false_x2"
echo "false_x3 = $&false_x3"
echo "false_x4 = $&false_x4"
.endc
.end
