fantail-hold model_hold: hold loop gain, feedback factor and hold noise with static phases

*** include
.include $ROOT/bench/cm_hold.inc
.include $ROOT/bench/next_stage.inc

*** parameters
* ron: the next stage's switch, measured below; vdm, idm: Tian's probe runs
.param rbig=1e8 kint=1e3 ron=100 vdm=0 idm=0 vin_ac=0

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_bench vdd_bench 0 {vdd}

*** input from 50 ohm, at mid-scale, noiseless
* AC 1 for .noise only, which stops without converging when its input source has no AC value
Vsrc src 0 DC 0.9 AC {vin_ac}
Rsrc_p src inp 50 noisy=0
Rsrc_n src inn 50 noisy=0

*** static phases of hold: p2 on, init off
Vp1 p1 0 0
Vp1e p1e 0 0
Vp1r p1r 0 0
Vp2 p2 0 {vdd}
Vinit init 0 0

*** device under test, OTA outputs broken by the probes
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Xota vdd vss sumn sump ota_outp ota_outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler
Xcmfb vdd vss outp outn cmfb vcm vbp p1 p2 init fantail_cmfb

*** Tian probes: the voltage source points from the OTA to the load
Vprobe_p outp ota_outp DC 0 AC {vdm}
Vprobe_n outn ota_outn DC 0 AC {-vdm}
Iprobe_p 0 outp DC 0 AC {idm}
Iprobe_n 0 outn DC 0 AC {-idm}

*** next stage: its switch as a noiseless resistor, since its own kT/C belongs to that stage
Rns_p outp ns_p {ron} noisy=0
Rns_n outn ns_n {ron} noisy=0
Cns_p ns_p 0 1p
Cns_n ns_n 0 1p

*** the next stage's switch alone, at vcm, for its on-resistance
Vns_on ns_on 0 {vdd}
Vns_off ns_off 0 0
Eswitch_a switch_a 0 vcm 0 1
Vswitch switch_a switch_b 1m
Xswitch switch_a switch_b ns_on ns_off vdd_bench 0 next_stage_switch

*** noiseless DC paths that close both loops at DC only
Xcm outp outn vcm vbp cmfb cm_hold rpath={rbig} gain={kint}
Ecs_p cs_p sump vcm vcmi 1
Ecs_n cs_n sumn vcm vcmi 1
Rcs_p xsampler.plate_p cs_p {rbig} noisy=0
Rcs_n xsampler.plate_n cs_n {rbig} noisy=0

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xcm.error)=0

.control
set num_threads=1

foreach gain 1e3 3e2 1e2 3e3 30 10
  alterparam kint=$gain
  reset
  op
  let out_error_mv = 1000*max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
  if out_error_mv < 1
    break
  end
end
echo "hold_out_error_mv = $&out_error_mv"
if out_error_mv > 1
  echo "error: the hold outputs sit more than 1 mV from vcm, so no figure is read"
  quit 1
end
let ron_ohm = abs(1m/i(Vswitch))
echo "next_stage_ron_ohm = $&ron_ohm"
alterparam ron = $&ron_ohm

* loop gain, and the summing nodes against the outputs for the feedback factor
alterparam vdm=0.5
reset
ac dec 20 1e5 1e11
wrdata hold_dm_v.txt v(outp) v(outn) v(ota_outp) v(ota_outn) v(sump) v(sumn)
alterparam vdm=0
alterparam idm=1
reset
ac dec 20 1e5 1e11
wrdata hold_dm_i.txt i(Vprobe_p) i(Vprobe_n)
alterparam idm=0

* the amplifier's own noise on the next stage's capacitors
alterparam vin_ac=1
reset
noise v(ns_p, ns_n) Vsrc dec 20 10k 100G 1
let hold_noise_uv = onoise_total*1e6
echo "hold_noise_uv = $&hold_noise_uv"
rusage time
.endc
.end
