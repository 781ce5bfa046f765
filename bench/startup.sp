fantail-hold startup: bias generator and the whole track-and-hold in reset, from a VDD ramp

*** include
.include $ROOT/build/clkgen/fantail_clkgen_routed.spice
.include $ROOT/spice/fantail_ota.spice
.include $ROOT/bench/next_stage.inc

*** supplies: the ramp through 1 ohm; the OTA on its own ammeter
Vsupply supply 0 PWL(0 0 {ramp} {vdd})
Rsupply supply vdd 1
Vss vss 0 0
Vota vdd vdd_ota 0
.csparam ramp_time={ramp}

*** input at mid-scale from 50 ohm, following the supply
Esrc src 0 vdd 0 0.5
Rsrc_p src inp 50
Rsrc_n src inn 50

*** reset held low and the clock high through the ramp, as the rule on rst_n asks
Eclk clk 0 vdd 0 1
Vrst rst_n 0 0

*** device under test
Xclk clk rst_n p1 p1e p1r p2 init ready vdd vss fantail_clkgen
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Xota vdd_ota vss sumn sump outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler
Xcmfb vdd vss outp outn cmfb vcm vbp p1 p2 init fantail_cmfb

*** next stage, off in track
Vns_off ns_off 0 0
Ens_on_b ns_on_b 0 vdd 0 1
Xnext_p outp ns_off ns_on_b vcm vdd vss next_stage
Xnext_n outn ns_off ns_on_b vcm vdd vss next_stage

* The OTA's supply current is the sum of every current that the bias sets in it (tail,
* sources, booster tails), so its settling is the bias's. A current that ends below 1 mA, about
* half of its lowest corner value (1.93 mA at ss_cold), means that the core never started, and
* the row gets the whole window, so that it fails.
.control
set num_threads=1
save i(Vota) outp outn vcm
let window = 20u
let tstop = ramp_time + window
tran 2n $&tstop 0 10n

let supply = i(Vota)
let points = length(supply)
let supply_final = supply[points - 1]
let supply_error = abs(supply / supply_final - 1)
meas tran supply_exit when supply_error=0.01 cross=last

let settle = window
if supply_final > 1m
  let settle = max(supply_exit - ramp_time, 0)
end
let settle_us = settle / 1u
let ota_ma = supply_final / 1m
let out_cm = (v(outp)[points - 1] + v(outn)[points - 1])/2
let vcm_final = v(vcm)[points - 1]
let out_cm_error_mv = (out_cm - vcm_final)*1000
echo "ota_ma = $&ota_ma"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "settle_us = $&settle_us"
rusage time
.endc
.end
