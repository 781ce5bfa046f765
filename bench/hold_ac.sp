fantail-hold hold_ac: differential and common-mode loop gain, Tian's probe at the OTA outputs

*** include
* The generator without its hold counter: with clk still, the counter's flip-flops have no
* unique operating point, and .noise then falls to ngspice's transient fallback.
.include $ROOT/build/clkgen/fantail_clkgen_static.spice
.include $ROOT/spice/fantail_ota.spice
.include $ROOT/bench/next_stage.inc
.include $ROOT/bench/cm_hold.inc

*** parameters
* phase: 0 for hold (p2 on, next stage connected), 1 for track (p1 on, next stage off)
.param phase=0 rbig=1e8 kint=1e3
.param vdm=0 idm=0 vcm_probe=0 icm_probe=0

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_bench vdd_bench 0 {vdd}

*** input from 50 ohm, at mid-scale
Vsrc src 0 0.9
Rsrc_p src inp 50 noisy=0
Rsrc_n src inn 50 noisy=0

*** static phases from the generator
Vclk clk 0 {phase*vdd}
Vrst rst_n 0 {vdd}

*** device under test, OTA outputs broken by the probes
Xclk clk rst_n p1 p1e p1r p2 init ready vdd vss fantail_clkgen
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Xota vdd vss sumn sump ota_outp ota_outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota
Xsampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2 fantail_sampler
Xcmfb vdd vss outp outn cmfb vcm vbp p1 p2 init fantail_cmfb

*** Tian probes: the voltage source points from the OTA to the load
Vprobe_p outp ota_outp DC 0 AC {vdm + vcm_probe}
Vprobe_n outn ota_outn DC 0 AC {-vdm + vcm_probe}
Iprobe_p 0 outp DC 0 AC {idm + icm_probe}
Iprobe_n 0 outn DC 0 AC {-idm + icm_probe}

*** next stage, connected in hold only
Vns_on ns_on 0 {(1-phase)*vdd}
Vns_on_b ns_on_b 0 {phase*vdd}
* it resets to a copy of vcm, which draws nothing from the divider
Ens_mid ns_mid 0 vcm 0 1
Xnext_p outp ns_on ns_on_b ns_mid vdd_bench 0 next_stage
Xnext_n outn ns_on ns_on_b ns_mid vdd_bench 0 next_stage

*** DC paths that close both loops at DC only
* the outputs' common mode held at vcm; the SC CMFB's own static error is judged in the transients
Xcm outp outn vcm vbp cmfb cm_hold rpath={rbig} gain={kint}
* each Cs holds vcm - vcmi at zero input
Ecs_p cs_p sump vcm vcmi 1
Ecs_n cs_n sumn vcm vcmi 1
Rcs_p xsampler.plate_p cs_p {rbig} noisy=0
Rcs_n xsampler.plate_n cs_n {rbig} noisy=0

* a start near the answer: without it the operating point in track fails to converge at some
* corners under the integrator's gain
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xcm.error)=0

.control
set num_threads=1

* hold at 100 Mohm and 1 Gohm, then track with the next stage disconnected
foreach config hold hold10 track
  alterparam phase=0
  alterparam rbig=1e8
  strcmp is_hold10 $config hold10
  strcmp is_track $config track
  if $is_hold10 = 0
    alterparam rbig=1e9
  end
  if $is_track = 0
    alterparam phase=1
  end

  * operating point first: both outputs at vcm
  alterparam vdm=0
  alterparam idm=0
  alterparam vcm_probe=0
  alterparam icm_probe=0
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
  echo "out_error_mv_$config = $&out_error"
  echo "cmfb_vbp_mv_$config = $&cmfb_vbp"
  if out_error > 1
    echo "error: the $config outputs sit more than 1 mV from vcm, so no loop gain is read"
    quit 1
  else
    if $is_track <> 0
      alterparam vdm=0.5
      reset
      ac dec 40 1e3 1e11
      wrdata {$config}_dm_v.txt v(outp) v(outn) v(ota_outp) v(ota_outn)
      alterparam vdm=0
      alterparam idm=1
      reset
      ac dec 40 1e3 1e11
      wrdata {$config}_dm_i.txt i(Vprobe_p) i(Vprobe_n)
      alterparam idm=0
    end
    alterparam vcm_probe=1
    reset
    ac dec 40 1e3 1e11
    wrdata {$config}_cm_v.txt v(outp) v(outn) v(ota_outp) v(ota_outn)
    alterparam vcm_probe=0
    alterparam icm_probe=1
    reset
    ac dec 40 1e3 1e11
    wrdata {$config}_cm_i.txt i(Vprobe_p) i(Vprobe_n)
  end
end
rusage time
.endc
.end
