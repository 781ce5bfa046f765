fantail-hold cm_hold: held common mode with an offset between each bias reference and its mirror

*** include
.include $ROOT/build/clkgen/fantail_clkgen_routed.spice
.include $ROOT/spice/fantail_ota.spice
.include $ROOT/bench/next_stage.inc

* KLU, and a largest step of 200 ps, as in offset
.options klu

*** parameters
* a positive offset weakens the tail and the PMOS sources and strengthens the sinks, so
* each of the three pulls the held common mode below vcm; a negative one pushes it above
.param offset=0 period=100n release=100n

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_bench vdd_bench 0 {vdd}

*** input from 50 ohm, both sides at mid-scale
Vsrc src 0 0.9
Rsrc_p src inp 50
Rsrc_n src inn 50

*** clock and reset
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 {release} 0 {release + 200p} {vdd})
Rrst rst_src rst_n 100

*** device under test, with the offsets between the bias generator and the OTA
Xclk clk rst_n p1 p1e p1r p2 init ready vdd vss fantail_clkgen
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Voffset_tail vbp_tail_ota vbp_tail {offset}
Voffset_vbn vbn_ota vbn {offset}
Voffset_vbp vbp_ota vbp {offset}
Xota vdd vss sumn sump outp outn cmfb vbp_tail_ota vbn_ota vbp_ota vref_n vref_p vbn_boost vbp_boost vwell fantail_ota
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler
* the CMFB refreshes from the reference itself, as it does in the circuit
Xcmfb vdd vss outp outn cmfb vcm vbp p1 p2 init fantail_cmfb

*** next stage, sampling in hold
Vns_on ns_on 0 PULSE(0 {vdd} {period/2 + 2n} 100p 100p {period/2 - 3n} {period})
Vns_on_b ns_on_b 0 PULSE({vdd} 0 {period/2 + 2n} 100p 100p {period/2 - 3n} {period})
Ens_mid ns_mid 0 vcm 0 1
Xnext_p outp ns_on ns_on_b ns_mid vdd_bench 0 next_stage
Xnext_n outn ns_on ns_on_b ns_mid vdd_bench 0 next_stage

.control
save vdd p1 p1e p2 outp outn vcm cmfb vbp
* release, then sixteen periods; the last eight holds are read 0.5 ns before the next
* stage opens its switch
tran 50p 1701n 0 200p

*** phase order at the clock edges after warm-up, at half the supply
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

*** held common mode over the last eight holds
if order_ok
  let common = (v(outp) + v(outn))/2
  meas tran held0 find common at=998.6n
  meas tran held1 find common at=1098.6n
  meas tran held2 find common at=1198.6n
  meas tran held3 find common at=1298.6n
  meas tran held4 find common at=1398.6n
  meas tran held5 find common at=1498.6n
  meas tran held6 find common at=1598.6n
  meas tran held7 find common at=1698.6n
  let held = vector(8)
  let held[0] = held0
  let held[1] = held1
  let held[2] = held2
  let held[3] = held3
  let held[4] = held4
  let held[5] = held5
  let held[6] = held6
  let held[7] = held7
  meas tran vcm_held find v(vcm) at=1698.6n
  meas tran cmfb_held find v(cmfb) at=1698.6n
  meas tran vbp_held find v(vbp) at=1698.6n
  let cm_error_mv = (held[7] - vcm_held)*1000
  let cm_settle_mv = (vecmax(held) - vecmin(held))*1000
  let cmfb_step_mv = (cmfb_held - vbp_held)*1000
  echo "cm_error_mv = $&cm_error_mv"
  echo "cm_settle_mv = $&cm_settle_mv"
  echo "cmfb_step_mv = $&cmfb_step_mv"
else
  echo "error: p1e does not lead p1 by 0.3 ns or p1 and p2 overlap, so no figure is printed"
end
rusage time
.endc
.end
