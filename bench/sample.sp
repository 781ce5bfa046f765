fantail-hold sample: 64-sample coherent record of a 1.09375 MHz tone at 10 MS/s

*** include
.include $ROOT/build/clkgen/fantail_clkgen_routed.spice
.include $ROOT/spice/fantail_ota.spice
.include $ROOT/spice/fantail_th.spice
.include $ROOT/bench/next_stage.inc

* KLU, and a largest step of 200 ps, halve the time with the routed phase generator's
* flip-flops; SFDR at tt and ss_cold moved by less than 0.5 dB
.options klu

*** parameters
* 7 cycles in 64 samples; 0.3 V a side is 1.2 Vpp differential
.param fin=1.09375e6 amplitude=0.3 period=100n release=100n

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_bench vdd_bench 0 {vdd}

*** input from 50 ohm
Vsrc_p src_p 0 SIN(0.9 {amplitude} {fin} 0 0 0)
Vsrc_n src_n 0 SIN(0.9 {amplitude} {fin} 0 0 180)
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50

*** clock and reset: track while clk is high, rst_n released at 100 ns
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 {release} 0 {release + 200p} {vdd})
Rrst rst_src rst_n 100

* a start near the answer: without it the operating point fails to converge at some corners and
* ngspice falls back to a transient start that runs past the time-out
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

*** device under test
Xth vdd vss clk rst_n inp inn outp outn ready fantail_th

*** next stage, sampling in hold
Vns_on ns_on 0 PULSE(0 {vdd} {period/2 + 2n} 100p 100p {period/2 - 3n} {period})
Vns_on_b ns_on_b 0 PULSE({vdd} 0 {period/2 + 2n} 100p 100p {period/2 - 3n} {period})
* it resets to a copy of vcm, which draws nothing from the divider
Ens_mid ns_mid 0 xth.vcm 0 1
Xnext_p outp ns_on ns_on_b ns_mid vdd_bench 0 next_stage
Xnext_n outn ns_on ns_on_b ns_mid vdd_bench 0 next_stage

.control
save ns_on outp outn vdd i(Vdd) xth.p1 xth.p1e xth.p2 ready
* release, eight periods of warm-up, then 64 held samples, each read where the next stage samples it
tran 50p 7301n 0 200p

* power over the record
meas tran supply_current avg i(Vdd) from=900n to=7301n
meas tran supply_voltage avg v(vdd) from=900n to=7301n
let power_mw = -supply_current*supply_voltage*1000
echo "power_mw = $&power_mw"

* phase order at the clock edges after warm-up, at half the supply
let half = supply_voltage/2
meas tran p1e_fall when v(xth.p1e)=$&half fall=1 from=925n to=1125n
meas tran p1_fall when v(xth.p1)=$&half fall=1 from=925n to=1125n
meas tran p2_rise when v(xth.p2)=$&half rise=1 from=925n to=1125n
meas tran p2_fall when v(xth.p2)=$&half fall=1 from=925n to=1125n
meas tran p1_rise when v(xth.p1)=$&half rise=1 from=925n to=1125n
let p1e_lead_ns = (p1_fall - p1e_fall)*1e9
let gap_fall_ns = (p2_rise - p1_fall)*1e9
let gap_rise_ns = (p1_rise - p2_fall)*1e9
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "gap_rise_ns = $&gap_rise_ns"

* ready must be low in reset and high before the first recorded hold
meas tran ready_in_reset find v(ready) at=95n
meas tran ready_rise when v(ready)=$&half rise=1 from=100n to=1125n
meas tran ready_at_hold find v(ready) at=$&p2_rise
let ready_rise_ns = ready_rise*1e9
echo "ready_rise_ns = $&ready_rise_ns"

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
if ready_in_reset > half
  let order_ok = 0
end
if ready_at_hold < half
  let order_ok = 0
end
if order_ok
  wrdata sample.txt v(ns_on) v(outp) v(outn) v(ready)
else
  echo "error: p1e does not lead p1 by 0.3 ns, p1 and p2 overlap, or ready is not low in reset and high before the first recorded hold, so no record is written"
end
rusage time
.endc
.end
