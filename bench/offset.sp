fantail-hold offset: held output for a zero differential input, one mismatch sample a run

*** include
.include $ROOT/build/clkgen/fantail_clkgen_routed.spice
.include $ROOT/spice/fantail_ota.spice
.include $ROOT/spice/fantail_th.spice
.include $ROOT/bench/next_stage.inc

* KLU, and a largest step of 200 ps, halve the time with the routed phase generator's
* flip-flops; SFDR at tt and ss_cold moved by less than 0.5 dB
.options klu

*** parameters
.param period=100n release=100n

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_bench vdd_bench 0 {vdd}

*** input from 50 ohm, both sides at 0.9 V
Vsrc src 0 0.9
Rsrc_p src inp 50
Rsrc_n src inn 50

*** clock and reset
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 {release} 0 {release + 200p} {vdd})
Rrst rst_src rst_n 100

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
save vdd xth.p1 xth.p1e xth.p2 outp outn xth.vcm xth.vref_n xth.vref_p xth.xota.xn_p xth.xota.xn_n xth.xota.xp_p xth.xota.xp_n
* eight periods of warm-up after reset, then the mean of four held values, each read 0.5 ns
* before the next stage opens its switch; the T/H has unity gain
tran 50p 1301n 0 200p

* phase order at the clock edges after warm-up, at half the supply
meas tran supply_voltage avg v(vdd) from=900n to=1125n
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

* the figures are printed only if the phases came in order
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
  let held = v(outp) - v(outn)
  meas tran held1 find held at=998.6n
  meas tran held2 find held at=1098.6n
  meas tran held3 find held at=1198.6n
  meas tran held4 find held at=1298.6n
  let common = (v(outp) + v(outn))/2
  meas tran held_cm find common at=1298.6n
  meas tran vcm_held find v(xth.vcm) at=1298.6n
  let cm_mv = (held_cm - vcm_held)*1000
  echo "cm_mv = $&cm_mv"

* each booster's regulated node against its reference: the boosters' own offset
  foreach side p n
    let shift_n = v(xth.xota.xn_{$side}) - v(xth.vref_n)
    let shift_p = v(xth.xota.xp_{$side}) - v(xth.vref_p)
    meas tran shift_n_{$side} find shift_n at=1298.6n
    meas tran shift_p_{$side} find shift_p at=1298.6n
    let shift_n_mv = shift_n_{$side}*1000
    let shift_p_mv = shift_p_{$side}*1000
    echo "reference_shift_n_{$side}_mv = $&shift_n_mv"
    echo "reference_shift_p_{$side}_mv = $&shift_p_mv"
  end
  let offset = (held1 + held2 + held3 + held4)/4*1000
  echo "offset_mv = $&offset"
  wrdata offset.txt v(outp) v(outn)
else
  echo "error: p1e does not lead p1 by 0.3 ns or p1 and p2 overlap, so no figure is printed"
end
rusage time
.endc
.end
