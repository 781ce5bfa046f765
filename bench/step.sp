fantail-hold step: a 1.2 V step in hold with the loop closed, a hold after the output short, and recovery from an open-loop rail

*** include
.include $ROOT/build/clkgen/fantail_clkgen_routed.spice
.include $ROOT/spice/fantail_ota.spice
.include $ROOT/bench/next_stage.inc

* KLU takes a quarter off the time with the routed phase generator's flip-flops
.options klu

*** parameters
* the post checks that the held values step by 1.2 V differential within 5 %
.param swing=0.6 inject_at=1900n inject_width=0.5n

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_bench vdd_bench 0 {vdd}

*** input from 50 ohm
* 0 V differential in warm-up, +FS for the first long hold, -FS for the other two
Vsrc_p src_p 0 PWL(0 0.9 950n 0.9 951n 1.2 1550n 1.2 1551n 0.6)
Vsrc_n src_n 0 PWL(0 0.9 950n 0.9 951n 0.6 1550n 0.6 1551n 1.2)
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50

*** clock and reset
* ten normal periods, then three tracks each followed by a long hold:
* 1050 to 1600 ns  +FS from the output short (normal operation)
* 1650 to 2450 ns  -FS, then at inject_at the step to +FS with the loop closed
* 2500 to 3050 ns  -FS after a track with the outputs left open (overload)
Vclk clk_src 0 PWL(
+ 0 {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 200n 0
+ 200.1n {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 400n 0
+ 400.1n {vdd} 450n {vdd} 450.1n 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0 600n 0
+ 600.1n {vdd} 650n {vdd} 650.1n 0 700n 0 700.1n {vdd} 750n {vdd} 750.1n 0 800n 0
+ 800.1n {vdd} 850n {vdd} 850.1n 0 900n 0 900.1n {vdd} 950n {vdd} 950.1n 0 1000n 0
+ 1000.1n {vdd} 1050n {vdd} 1050.1n 0 1600n 0 1600.1n {vdd} 1650n {vdd} 1650.1n 0 2450n 0
+ 2450.1n {vdd} 2500n {vdd} 2500.1n 0 3050n 0 3050.1n {vdd})
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 100n 0 100.2n {vdd})
Rrst rst_src rst_n 100

* p1r comes from a second generator whose clock skips the last track, so the outputs are not
* shorted before the last hold and the OTA runs open loop through that track
Vclk_short clk_short_src 0 PWL(
+ 0 {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 200n 0
+ 200.1n {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 400n 0
+ 400.1n {vdd} 450n {vdd} 450.1n 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0 600n 0
+ 600.1n {vdd} 650n {vdd} 650.1n 0 700n 0 700.1n {vdd} 750n {vdd} 750.1n 0 800n 0
+ 800.1n {vdd} 850n {vdd} 850.1n 0 900n 0 900.1n {vdd} 950n {vdd} 950.1n 0 1000n 0
+ 1000.1n {vdd} 1050n {vdd} 1050.1n 0 1600n 0 1600.1n {vdd} 1650n {vdd} 1650.1n 0 3050n 0
+ 3050.1n {vdd})
Rclk_short clk_short_src clk_short 100

*** step in hold
* A charge of Cs*swing taken from sump and given to sumn moves outp up and outn down by swing
* each. The charge is that of a copy of Cs, from the kit's model at the corner, ramped by swing,
* and current sources carry it to the summing nodes, so it follows the MIM corner while adding
* no capacitance there: the feedback factor and the loop are those of every hold.
Vinject inject 0 PULSE(0 1 {inject_at} 100p 100p {inject_width - 100p} 1)
Vramp ramp 0 PULSE(0 {swing} {inject_at} {inject_width} 100p 1 2)
XCcopy ramp copy sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
Vcopy copy 0 0
Finject_p sump 0 Vcopy 1
Finject_n 0 sumn Vcopy 1

* a start near the answer: without it the operating point fails to converge at some corners and
* ngspice falls back to a transient start that runs past the time-out
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

*** device under test
Xclk clk rst_n p1 p1e p1r_unused p2 init ready vdd vss fantail_clkgen
Xclk_short clk_short rst_n p1_unused p1e_unused p1r p2_unused init_unused ready_unused vdd vss fantail_clkgen
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Xota vdd vss sumn sump outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler
Xcmfb vdd vss outp outn cmfb vcm vbp p1 p2 init fantail_cmfb

*** next stage, sampling in hold
Vns_on ns_on 0 PWL(
+ 0 0 52n 0 52.1n {vdd} 99.7n {vdd} 99.8n 0 152n 0 152.1n {vdd} 199.7n {vdd}
+ 199.8n 0 252n 0 252.1n {vdd} 299.7n {vdd} 299.8n 0 352n 0 352.1n {vdd} 399.7n {vdd}
+ 399.8n 0 452n 0 452.1n {vdd} 499.7n {vdd} 499.8n 0 552n 0 552.1n {vdd} 599.7n {vdd}
+ 599.8n 0 652n 0 652.1n {vdd} 699.7n {vdd} 699.8n 0 752n 0 752.1n {vdd} 799.7n {vdd}
+ 799.8n 0 852n 0 852.1n {vdd} 899.7n {vdd} 899.8n 0 952n 0 952.1n {vdd} 999.7n {vdd}
+ 999.8n 0 1052n 0 1052.1n {vdd} 1599.7n {vdd} 1599.8n 0 1652n 0 1652.1n {vdd} 2449.7n {vdd}
+ 2449.8n 0 2502n 0 2502.1n {vdd} 3049.2n {vdd} 3049.3n 0)
Vns_on_b ns_on_b 0 PWL(
+ 0 {vdd} 52n {vdd} 52.1n 0 99.7n 0 99.8n {vdd} 152n {vdd} 152.1n 0 199.7n 0
+ 199.8n {vdd} 252n {vdd} 252.1n 0 299.7n 0 299.8n {vdd} 352n {vdd} 352.1n 0 399.7n 0
+ 399.8n {vdd} 452n {vdd} 452.1n 0 499.7n 0 499.8n {vdd} 552n {vdd} 552.1n 0 599.7n 0
+ 599.8n {vdd} 652n {vdd} 652.1n 0 699.7n 0 699.8n {vdd} 752n {vdd} 752.1n 0 799.7n 0
+ 799.8n {vdd} 852n {vdd} 852.1n 0 899.7n 0 899.8n {vdd} 952n {vdd} 952.1n 0 999.7n 0
+ 999.8n {vdd} 1052n {vdd} 1052.1n 0 1599.7n 0 1599.8n {vdd} 1652n {vdd} 1652.1n 0 2449.7n 0
+ 2449.8n {vdd} 2502n {vdd} 2502.1n 0 3049.2n 0 3049.3n {vdd})
* it resets to a copy of vcm, which draws nothing from the divider
Ens_mid ns_mid 0 vcm 0 1
Xnext_p outp ns_on ns_on_b ns_mid vdd_bench 0 next_stage
Xnext_n outn ns_on ns_on_b ns_mid vdd_bench 0 next_stage

.control
save p1 p1e p2 vdd ns_on inject outp outn xota.xn_p xota.xn_n xota.xp_p xota.xp_n

* the OTA's operating point at the settled -FS hold, 1 ns before the step
stop when time > 1899n
tran 20p 3060n 0 100p
show m : vds vdsat id > show_step.txt
delete all
resume

* phase order at the clock edges after warm-up, at half the supply
meas tran supply_voltage avg v(vdd) from=900n to=1125n
let half = supply_voltage/2
meas tran p1e_fall when v(p1e)=$&half fall=1 from=925n to=1125n
meas tran p1_fall when v(p1)=$&half fall=1 from=925n to=1125n
meas tran p2_rise when v(p2)=$&half rise=1 from=925n to=1125n
meas tran p2_fall when v(p2)=$&half fall=1 from=925n to=1125n
meas tran p1_rise when v(p1)=$&half rise=1 from=925n to=1125n
let p1e_lead_ns = (p1_fall - p1e_fall)*1e9
let gap_fall_ns = (p2_rise - p1_fall)*1e9
let gap_rise_ns = (p1_rise - p2_fall)*1e9
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "gap_rise_ns = $&gap_rise_ns"

* the record is written only if the phases came in order
let order_ok = 1
if p1e_lead_ns < 0.3
  let order_ok = 0
end
if gap_fall_ns <= 0
  let order_ok = 0
end
if gap_rise_ns <= 0
  let order_ok = 0
end
if order_ok
  wrdata step.txt v(p2) v(ns_on) v(inject) v(outp) v(outn) v(xota.xn_p) v(xota.xn_n) v(xota.xp_p) v(xota.xp_n)
else
  echo "error: p1e does not lead p1 by 0.3 ns or p1 and p2 overlap, so no record is written"
end
rusage time
.endc
.end
