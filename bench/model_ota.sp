fantail-hold model_ota: static transfer, transconductance and slew current of fantail_ota around vcm

*** include
.include $ROOT/bench/cm_hold.inc

*** parameters
* rpin: 1e15 leaves the outputs to the DC loop; 1 pins them at vcm, so each output's current is read
.param rbig=1e12 rpin=1e15 kint=1e3

*** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

*** bias and device under test
Xbias vdd vss vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vcm vcmi vwell fantail_bias
Xota vdd vss inp inn outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell fantail_ota

*** output pins, open unless rpin is small
Rpin_p outp pin_p {rpin} noisy=0
Rpin_n outn pin_n {rpin} noisy=0
Vpin_p pin_p vcm 0
Vpin_n pin_n vcm 0

*** DC paths that close both loops at DC only
Xcm outp outn vcm vbp cmfb cm_hold rpath={rbig*1e-4} gain={kint}
* Vswing is half the differential output with the outputs free, and half the input with them pinned
Vswing dm_p dms_p 0
Eswing dm_n dms_n dm_p dms_p -1
Edm_p dms_p inn vcm vcmi 1
Edm_n dms_n inp vcm vcmi 1
Rdm_p outp dm_p {rbig} noisy=0
Rdm_n outn dm_n {rbig} noisy=0

* each point must resolve microvolts at the inputs. Most points of these sweeps converge only by
* ngspice's true gmin stepping, after its dynamic stepping fails; that costs time, and a higher
* iteration limit (itl2=500) gives the same values
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1

* free outputs: the input that holds each differential output, swept out from mid-scale both ways
foreach gain 1e3 3e2 1e2 3e3 30 10
  alterparam kint=$gain
  reset
  op
  let out_error_mv = 1000*max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
  if out_error_mv < 1
    break
  end
end
echo "ota_out_error_mv = $&out_error_mv"
if out_error_mv > 1
  echo "error: the OTA outputs sit more than 1 mV from vcm, so no transfer is read"
  quit 1
end
dc Vswing 0 0.36 0.02
wrdata ota_transfer_up.txt v(outp)-v(outn) v(inp)-v(inn)
dc Vswing 0 -0.36 -0.02
wrdata ota_transfer_down.txt v(outp)-v(outn) v(inp)-v(inn)

* pinned outputs: the differential output current against the differential input
alterparam rpin=1
reset
op
dc Vswing 0 0.3 0.01
wrdata ota_current_up.txt v(inp)-v(inn) (i(Vpin_p)-i(Vpin_n))/2
dc Vswing 0 -0.3 -0.01
wrdata ota_current_down.txt v(inp)-v(inn) (i(Vpin_p)-i(Vpin_n))/2
rusage time
.endc
.end
