* bench-only DC integrator that holds the output common mode at `target` by driving cmfb

* Gain 10 to 3000 at DC, and its 1 F capacitor shorts it below a millihertz, so no AC figure
* sees it. Whether an operating point converges under it changes erratically with the gain and
* the corner, so the benches try a few gains and keep the first that holds the outputs.
* The drive is limited to vbp +-0.5 V: unlimited, the operating point can settle with cmfb
* hundreds of volts off, where the models no longer turn the sources on.
* The drive reaches cmfb through rpath, which leaves the SC CMFB's capacitors in charge at AC.
.subckt cm_hold outp outn target vbp cmfb rpath=1e8 gain=1e3
Gsense_p 0 error outp target 0.5
Gsense_n 0 error outn target 0.5
Cerror error 0 1
Rerror error 0 {gain} noisy=0
Bdrive drive 0 V = v(vbp) + 0.5*tanh(v(error)/0.5)
Rpath drive cmfb {rpath} noisy=0
.ends cm_hold
