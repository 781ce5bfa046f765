fantail-hold ota_ac: open-loop gain of fantail_ota, hold load, at 0.9 V and at full scale

*** include
.include $ROOT/build/xschem/fantail_bias.spice
.include $ROOT/spice/fantail_ota.spice
.include $ROOT/bench/cm_hold.inc

*** parameters
* use_vcm 0: outputs around 0.9 V; 1: around vcm + cm_shift. vswing: outp - outn at DC
.param rbig=1e12 vswing=0 use_vcm=0 cm_shift=0 kint=1e3

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

*** bias and device under test
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Xota vdd vss inp inn outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota

*** hold load
* 1 pF next stage, plus 1.3 pF for the CMFB capacitors, Cs in series with the OTA input, and wiring
XCnext_p outp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCnext_n outn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCrest_p outp vss sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3
XCrest_n outn vss sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3

*** input from 50 ohm, AC coupled
Vsig_p sig_p 0 DC 0 AC 0.5
Vsig_n sig_n 0 DC 0 AC -0.5
Rsrc_p sig_p src_p 50 noisy=0
Rsrc_n sig_n src_n 50 noisy=0
Cin_p src_p inp 1
Cin_n src_n inn 1

*** output common-mode target
Vfixed fixed 0 {(1 - use_vcm)*0.9 + cm_shift}
Etarget target fixed vcm 0 {use_vcm}

*** DC paths that close both loops at DC only
* 100 Mohm into cmfb: leakage of the source gates through 1 Tohm would move it by volts
Xcm outp outn target vbp cmfb cm_hold rpath={rbig*1e-4} gain={kint}
* differential: each output to the opposite-sense input, shifted by (target - vcmi)
Vsw_p dm_p dms_p {vswing/2}
Vsw_n dm_n dms_n {-vswing/2}
Edm_p dms_p inn target vcmi 1
Edm_n dms_n inp target vcmi 1
Rdm_p outp dm_p {rbig} noisy=0
Rdm_n outn dm_n {rbig} noisy=0

.control
set num_threads=1

* mid: both outputs at 0.9 V; mid10: the same with paths ten times larger;
* low: -FS on outn with the common mode at vcm - 40 mV; high: +FS on outp with it at vcm + 40 mV
foreach point mid mid10 low high
  alterparam rbig=1e12
  alterparam vswing=0
  alterparam use_vcm=0
  alterparam cm_shift=0
  strcmp is_mid10 $point mid10
  strcmp is_low $point low
  strcmp is_high $point high
  set half = 0
  if $is_mid10 = 0
    alterparam rbig=1e13
  end
  if $is_low = 0
    alterparam use_vcm=1
    alterparam cm_shift=-0.04
    alterparam vswing=0.6
    set half = 0.3
  end
  if $is_high = 0
    alterparam use_vcm=1
    alterparam cm_shift=0.04
    alterparam vswing=0.6
    set half = 0.3
  end
  foreach gain 1e3 3e2 1e2 3e3 30 10
    alterparam kint=$gain
    reset
    op
    let out_error_mv = 1000*max(abs(v(outp) - v(target) - $half), abs(v(outn) - v(target) + $half))
    if out_error_mv < 1
      break
    end
  end

  let outp_v = v(outp)
  let outn_v = v(outn)
  let cmfb_vbp_mv = 1000*(v(cmfb) - v(vbp))
  echo "outp_v_$point = $&outp_v"
  echo "outn_v_$point = $&outn_v"
  echo "out_error_mv_$point = $&out_error_mv"
  echo "cmfb_vbp_mv_$point = $&cmfb_vbp_mv"
  echo "integrator_gain_$point = $gain"
  if out_error_mv > 1
    echo "error: an output sits $&out_error_mv mV from its target at $point, so no figure is read"
    quit 1
  end

  * every device's VDS and Vdsat, for the margins that the post prints
  show m : vds vdsat id > show_{$point}.txt

  * gain, and each booster's own gain: its output over its sensed node, the reference being quiet
  ac dec 10 1 1e10
  let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
  let gain_mag_db = db(gain)
  let gain_lf = gain_mag_db[0]
  echo "gain_db_$point = $&gain_lf"
  let boost_gain = 1e9
  foreach node n_p n_n p_p p_n
    let ratio = abs(v(xota.g{$node})[0]/v(xota.x{$node})[0])
    let boost_gain = min(boost_gain, ratio)
    echo "boost_{$node}_gain_$point = $&ratio"
  end
  echo "boost_gain_$point = $&boost_gain"
  * kept as variables, since a vector stays in the plot of its analysis
  set gain_{$point} = "$&gain_lf"
  set boost_gain_{$point} = "$&boost_gain"
  strcmp is_mid $point mid
  if $is_mid = 0
    meas ac ota_ugf_hz when gain_mag_db=0
    let phase_deg = 180/pi*cph(gain)
    meas ac ota_phase_deg find phase_deg at=ota_ugf_hz
    let ota_ugf_mhz = ota_ugf_hz/1e6
    let ota_pm_deg = 180 + ota_phase_deg
    echo "ota_ugf_mhz = $&ota_ugf_mhz"
    echo "ota_pm_deg = $&ota_pm_deg"
  end
end

* the row's figure at 0.9 V, and the worse of the two full-scale points
let gain_fs = min($gain_low, $gain_high)
let boost_gain_fs = min($boost_gain_low, $boost_gain_high)
echo "gain_db = $gain_mid"
echo "gain_fs_db = $&gain_fs"
echo "boost_gain = $boost_gain_mid"
echo "boost_gain_fs = $&boost_gain_fs"
rusage time
.endc
.end
