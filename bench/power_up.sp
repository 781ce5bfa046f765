fantail-hold power_up: the whole track-and-hold from a 1 us VDD ramp, rst_n released 5 us later

*** include
.include $ROOT/build/clkgen/fantail_clkgen_routed.spice
.include $ROOT/spice/fantail_ota.spice
.include $ROOT/spice/fantail_th.spice
.include $ROOT/bench/next_stage.inc

*** parameters
.param fin=1.09375e6 amplitude=0.3 period=100n ramp=1u release={ramp + 5u}

*** supplies: the ramp through 1 ohm
Vsupply supply 0 PWL(0 0 {ramp} {vdd})
Rsupply supply vdd 1
Vss vss 0 0

*** input from 50 ohm, present from the start
Vsrc_p src_p 0 SIN(0.9 {amplitude} {fin} 0 0 0)
Vsrc_n src_n 0 SIN(0.9 {amplitude} {fin} 0 0 180)
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50

*** clock and reset, both driven from the ramping supply
Vunit unit 0 PULSE(0 1 0 100p 100p {period/2 - 100p} {period})
Bclk clk_src 0 V = v(vdd)*v(unit)
Rclk clk_src clk 100
Vrst_unit rst_unit 0 PWL(0 0 {release} 0 {release + 200p} 1)
Brst rst_src 0 V = v(vdd)*v(rst_unit)
Rrst rst_src rst_n 100

*** device under test
Xth vdd vss clk rst_n inp inn outp outn ready fantail_th

*** next stage, sampling in hold, reset to a copy of vcm
Vns_unit ns_unit 0 PULSE(0 1 {period/2 + 2n} 100p 100p {period/2 - 3n} {period})
Bns_on ns_on 0 V = v(vdd)*v(ns_unit)
Bns_on_b ns_on_b 0 V = v(vdd)*(1 - v(ns_unit))
Ens_mid ns_mid 0 xth.vcm 0 1
Xnext_p outp ns_on ns_on_b ns_mid vdd vss next_stage
Xnext_n outn ns_on ns_on_b ns_mid vdd vss next_stage

.control
set num_threads=1
save outp outn xth.vcm
let stop = 6u + 16*100n + 1n
tran 50p $&stop 0 100p

* held common mode 0.5 ns before the next stage samples, in the ninth and sixteenth holds
* after rst_n rises, and the held difference against the input at those instants
let common = (v(outp) + v(outn))/2 - v(xth.vcm)
meas tran cm_ninth find common at=6.8986u
meas tran cm_sixteenth find common at=7.5986u
let cm_ninth_mv = cm_ninth*1000
let cm_sixteenth_mv = cm_sixteenth*1000
let cm_settle_mv = abs(cm_ninth - cm_sixteenth)*1000
echo "cm_ninth_mv = $&cm_ninth_mv"
echo "cm_sixteenth_mv = $&cm_sixteenth_mv"
echo "cm_settle_mv = $&cm_settle_mv"
let held = v(outp) - v(outn)
meas tran held_ninth find held at=6.8986u
echo "held_ninth_v = $&held_ninth"
rusage time
.endc
.end
