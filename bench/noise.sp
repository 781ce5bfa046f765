fantail-hold noise: the sampling network's charge and the amplifier's noise in track, plus hold noise on the next stage's capacitor

*** include
* The generator without its hold counter: with clk still, the counter's flip-flops have no
* unique operating point, and .noise then falls to ngspice's transient fallback.
.include $ROOT/build/clkgen/fantail_clkgen_static.spice
.include $ROOT/spice/fantail_ota.spice
.include $ROOT/bench/next_stage.inc
.include $ROOT/bench/cm_hold.inc

*** parameters
* phase: 0 for hold, 1 for track; ron: the next stage's switch, measured below
.param phase=1 rbig=1e8 ron=100 kint=1e3

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_bench vdd_bench 0 {vdd}

*** input, noiseless: the source's own noise is not the track-and-hold's
* AC 1 only because .noise stops without converging when its input source has no AC value
Vsrc src 0 0.9 AC 1
Rsrc_p src inp 50 noisy=0
Rsrc_n src inn 50 noisy=0

*** static phases from the generator
Vclk clk 0 {phase*vdd}
Vrst rst_n 0 {vdd}

*** device under test
Xclk clk rst_n p1 p1e p1r p2 init ready vdd vss fantail_clkgen
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Xota vdd vss sumn sump outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler
Xcmfb vdd vss outp outn cmfb vcm vbp p1 p2 init fantail_cmfb

*** next stage in hold: its switch as a noiseless resistor, since its own kT/C belongs to that stage
Rns_p outp ns_p {ron + phase*1e12} noisy=0
Rns_n outn ns_n {ron + phase*1e12} noisy=0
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

*** voltage across each Cs, for the amplifier's share of the sampled part
Ecap_p cap_p 0 xsampler.plate_p sump 1
Ecap_n cap_n 0 xsampler.plate_n sumn 1

*** charge probes on the summing nodes, AC only and opposite in phase
* They give the capacitance that each node freezes when p1e opens (track) and the output per unit
* of that charge (hold). Open at DC and noiseless, so the other runs do not see them.
Iq_p 0 q_p DC 0 AC 0
Iq_n 0 q_n DC 0 AC 0
Vq_p q_p sump 0
Vq_n q_n sumn 0

* a start near the answer: without it the operating point in track fails to converge at some
* corners under the integrator's gain
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xcm.error)=0

.control
set num_threads=1

* track: the noise on Cs is frozen when p1e opens and is held at the output
alterparam phase=1
foreach gain 1e3 3e2 1e2 3e3 30 10
  alterparam kint=$gain
  reset
  op
  let out_error_mv = 1000*max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
  if out_error_mv < 1
    break
  end
end
let out_error = out_error_mv
echo "out_error_mv_track = $&out_error"
if out_error > 1
  echo "error: the track outputs sit more than 1 mV from vcm, so no noise is read"
  quit 1
end

* the next stage's on-resistance at vcm, for the hold runs
let ron_ohm = abs(1m/i(Vswitch))
echo "next_stage_ron_ohm = $&ron_ohm"
alterparam ron = $&ron_ohm

* capacitance of the summing nodes, with the input source quiet
alter @Vsrc[acmag] = 0
alter @Iq_p[acmag] = 1u
alter @Iq_n[acmag] = 1u
alter @Iq_n[acphase] = 180
ac lin 3 100k 300k
wrdata track_charge.txt v(sump) v(sumn) i(Vq_p) i(Vq_n)
alter @Iq_p[acmag] = 0
alter @Iq_n[acmag] = 0
alter @Vsrc[acmag] = 1

noise v(cap_p, cap_n) Vsrc dec 20 10k 100G 1
print all > track_devices.txt
let track = onoise_total*1e6
echo "track_uv = $&track"
setplot previous
wrdata track_density.txt onoise_spectrum

* hold: the amplifier's own noise on the next stage's capacitors, then with paths ten times larger
foreach config 1x 10x
  alterparam phase=0
  alterparam rbig=1e8
  strcmp is_10x $config 10x
  if $is_10x = 0
    alterparam rbig=1e9
  end
  foreach gain 1e3 3e2 1e2 3e3 30 10
    alterparam kint=$gain
    reset
    op
    let out_error_mv = 1000*max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
    if out_error_mv < 1
      break
    end
  end
  let out_error = out_error_mv
  let cmfb_vbp = 1000*(v(cmfb) - v(vbp))
  echo "out_error_mv_hold_$config = $&out_error"
  echo "cmfb_vbp_mv_$config = $&cmfb_vbp"
  if out_error > 1
    echo "error: the hold outputs sit more than 1 mV from vcm at $config, so no noise is read"
    quit 1
  end
  * output per unit of charge on the summing nodes, at the normal paths
  if $is_10x <> 0
    alter @Vsrc[acmag] = 0
    alter @Iq_p[acmag] = 1u
    alter @Iq_n[acmag] = 1u
    alter @Iq_n[acphase] = 180
    ac lin 3 100k 300k
    wrdata hold_charge.txt v(outp) v(outn) i(Vq_p) i(Vq_n)
    alter @Iq_p[acmag] = 0
    alter @Iq_n[acmag] = 0
    alter @Vsrc[acmag] = 1
  end
  noise v(ns_p, ns_n) Vsrc dec 20 10k 100G 1
  let hold = onoise_total*1e6
  if $is_10x = 0
    echo "hold_uv_10x = $&hold"
  else
    print all > hold_devices.txt
    echo "hold_uv = $&hold"
    setplot previous
    wrdata hold_density.txt onoise_spectrum
  end
end

* the sampled part, the estimate and its notes come from python3 -m fantail.post noise
rusage time
.endc
.end
