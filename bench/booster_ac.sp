fantail-hold booster_ac: local loop of each booster with its cascode, Tian's probe at the booster output

*** include
* the cells of fantail_ota from their schematics, placed here so that a probe can go between each
* booster and its cascode gate: the drawn core is one extracted netlist, with no place for the probe
.include $ROOT/build/xschem/fantail_folded.spice
.include $ROOT/build/xschem/fantail_booster_n.spice
.include $ROOT/build/xschem/fantail_booster_p.spice
.include $ROOT/bench/cm_hold.inc

*** parameters
.param vinj_n_p=0 iinj_n_p=0 vinj_n_n=0 iinj_n_n=0
.param vinj_p_p=0 iinj_p_p=0 vinj_p_n=0 iinj_p_n=0

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

*** bias and device under test
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Xcore vdd vss inp inn outp outn cmfb vbp_tail vbn vbp gn_p gn_n gp_p gp_n xn_p xn_n xp_p xp_n vwell fantail_folded
Xboost_n_p vdd vss xn_p vref_n bo_n_p vbn_boost fantail_booster_n
Xboost_n_n vdd vss xn_n vref_n bo_n_n vbn_boost fantail_booster_n
Xboost_p_p vdd vss xp_p vref_p bo_p_p vbp_boost fantail_booster_p
Xboost_p_n vdd vss xp_n vref_p bo_p_n vbp_boost fantail_booster_p

*** Tian probes: each voltage source points from the booster output to the cascode gate
Vprobe_n_p gn_p bo_n_p DC 0 AC {vinj_n_p}
Vprobe_n_n gn_n bo_n_n DC 0 AC {vinj_n_n}
Vprobe_p_p gp_p bo_p_p DC 0 AC {vinj_p_p}
Vprobe_p_n gp_n bo_p_n DC 0 AC {vinj_p_n}
Iprobe_n_p 0 gn_p DC 0 AC {iinj_n_p}
Iprobe_n_n 0 gn_n DC 0 AC {iinj_n_n}
Iprobe_p_p 0 gp_p DC 0 AC {iinj_p_p}
Iprobe_p_n 0 gp_n DC 0 AC {iinj_p_n}

*** hold load, as in ota_ac
XCnext_p outp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCnext_n outn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCrest_p outp vss sky130_fd_pr__cap_mim_m3_1 W=16.4 L=16.4
XCrest_n outn vss sky130_fd_pr__cap_mim_m3_1 W=16.4 L=16.4

*** inputs from 50 ohm, AC grounded
Rsrc_p inp src_p 50 noisy=0
Rsrc_n inn src_n 50 noisy=0
Cin_p src_p 0 1
Cin_n src_n 0 1

*** DC paths that close both loops at DC only, the outputs at vcm
.param rbig=1e12 kint=1e3
Xcm outp outn vcm vbp cmfb cm_hold rpath={rbig*1e-4} gain={kint}
Edm_p dm_p inn vcm vcmi 1
Edm_n dm_n inp vcm vcmi 1
Rdm_p outp dm_p {rbig} noisy=0
Rdm_n outn dm_n {rbig} noisy=0

* a start near the answer: without it the operating point in track fails to converge at some
* corners under the integrator's gain
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xcm.error)=0

.control
set num_threads=1

* the paths at 1 Tohm, then ten times larger
foreach config 1x 10x
  alterparam rbig=1e12
  strcmp is_10x $config 10x
  set suffix = ""
  if $is_10x = 0
    alterparam rbig=1e13
    set suffix = "_10x"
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
  let cmfb_vbp_mv = 1000*(v(cmfb) - v(vbp))
  echo "out_error_mv$suffix = $&out_error_mv"
  echo "cmfb_vbp_mv$suffix = $&cmfb_vbp_mv"
  if out_error_mv > 1
    echo "error: an output sits $&out_error_mv mV from vcm, so no loop gain is read"
    quit 1
  end

  * two runs a loop: voltage injection, then current injection
  foreach loop n_p n_n p_p p_n
    alterparam vinj_{$loop}=1
    alterparam iinj_{$loop}=0
    reset
    ac dec 40 1e3 1e10
    let vv = v(g{$loop})
    let iv = i(vprobe_{$loop})
    set vrun = $curplot

    alterparam vinj_{$loop}=0
    alterparam iinj_{$loop}=1
    reset
    ac dec 40 1e3 1e10
    let vi = v(g{$loop})
    let ii = i(vprobe_{$loop})
    let loop_gain = -1/(1 - 1/(2*({$vrun}.iv*vi - {$vrun}.vv*ii) + {$vrun}.vv + ii))
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)
    alterparam iinj_{$loop}=0

    meas ac ugf_hz_{$loop}{$suffix} when loop_db=0 fall=last
    meas ac phase_{$loop}{$suffix} find loop_deg at=ugf_hz_{$loop}{$suffix}
    let ugf_mhz = ugf_hz_{$loop}{$suffix}/1e6
    * the phase is unwrapped from 1 kHz and may have gone once round; the margin lies in (-180, 180]
    let pm = 180 + phase_{$loop}{$suffix}
    if pm > 180
      let pm = pm - 360
    end
    if pm <= -180
      let pm = pm + 360
    end
    echo "booster $loop"
    echo "ugf_mhz$suffix = $&ugf_mhz"
    echo "pm_deg$suffix = $&pm"
  end
end
rusage time
.endc
.end
