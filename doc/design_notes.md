# Design notes

Failures met while building the first cut, each with its cause and fix. Figures are from the
schematic at tt unless a note says otherwise, and name the bench that printed them.

## Output common mode drifted 55 mV over temperature
`noise` at tt, 85 C, found the held outputs 20.7 mV above `vcm`, and an operating-point sweep of
the same circuit, run by hand outside the benches, gave -34 mV at -40 C. Cause: the bias references are single 2 um fingers, the
OTA's tail, sinks and sources had 5 to 10 um fingers, and the narrow-width shift of Vt changes the
mirror ratios by a different amount at each temperature (tail ratio 63.9 to 68.0, PMOS source
ratio 23.6 to 25.6, against 75 and 30 drawn). The CMFB absorbs the current error by moving `cmfb`
away from `vbp`, and the output common mode moves with it. Fix: the tail, sinks and PMOS sources
are drawn in 2 um fingers like their references, and their finger counts set the currents.
`noise` at tt, 85 C then printed `out_error_mv` 8.0 (4.9 in the CI run of the final design), and
`hold_ac` at tt 0.6 in hold.

## Common-mode loop at 43 degrees in track
`hold_ac` at tt: with the next stage switched off in track, the common-mode loop crossed over at
212 MHz with 43.0 degrees, against 60 MHz and 82.6 degrees in hold. Cause: the output load falls
from about 1.7 to 0.4 pF a side, while the capacitive division from the outputs to `cmfb` only
falls from 0.64 to 0.55. Fix: 0.2 pF from `cmfb` to `vdd` lowers the division in both phases and
leaves the static common-mode error as it was; `hold_ac` at tt then printed `cm_pm_deg` 55.7,
and 57.0 in the CI run of the final design.

## Operating-point paths of 1 Tohm were swamped by leakage
The DC paths that close both loops in `ota_ac`, `hold_ac` and `noise` were 1 Tohm as planned. The
simulator's 1 pS per junction and the off switches' leakage move the outputs by more than 10 mV
through such paths: `hold_ac` at tt read 18.1 mV at 10 Gohm and 0.7 mV at 1 Gohm. Fix: 100 Mohm,
with 1 Gohm for the run that shows the figure unmoved. The paths' corners then lie at 0.8 to 11 kHz,
well under the loop crossovers and under the 10 kHz start of the noise integral.

## `.noise` stopped, and its total was squared twice
`noise` stopped with "Too many iterations without convergence" although the operating point had
converged: ngspice's noise analysis fails that way when its input source has no AC value, so the
noiseless input source now carries `AC 1`. ngspice's `onoise_total` is already an rms voltage, so
the bench no longer takes its square root.

## String tests in ngspice's control language
`if $config eq 'hold10'` compares vectors, not strings, and only warned; `hold_ac` now uses
`strcmp`. Parameters written by `.meas` in the netlist are not vectors in the control block, so the
phase-order check of `sample` is measured in the control block.

## NMOS replica cascode in moderate inversion
With an lvt replica cascode at four times the mirror's W/L, `vref_n` sat at 0.53 V with the
cascode in moderate inversion, far above Vdsat + 50 mV. Fix: a standard nfet at 1.75 times the
mirror's W/L (1.5 times in the `vbn` reference), which puts the sinks at Vdsat plus about 50 to
80 mV (`ota_ac` at tt prints `sink_margin_v` 0.083 in the CI run). The PMOS replica is lvt in its own well as
planned.

## Start-up stuck at the cold corners
A start-up that injects current into the NMOS gate of the constant-gm core cannot turn it on at
ss_cold and sf_cold, where Vtn + |Vtp| exceeds 1.71 V. Fix: the start-up pulls the PMOS gate `pg`
down. Its weak pull-up first had L = 20 um, which the kit's model rejects at ss; it is 16 um. The
start-up sense device first copied a fraction of the core current, so a low-current state of the
core also turned the start-up off; it now copies the full core current.

## Phase generator delay cell without a model at ss
`sky130_fd_sc_hd__dlygate4sd3_1` contains a 0.42/0.5 hvt PMOS that falls into a model bin which
ngspice rejects at ss. Fix: each phase's delay is a `clkdlybuf4s50_1` followed by a
`clkdlybuf4s25_1`. `sample` at tt prints `p1e_lead_ns` 0.53, `gap_fall_ns` 0.74 and
`gap_rise_ns` 0.82 for this chain in the CI run.

## booster_p input at L = 0.5 um, not minimum length
The plan puts booster_p's NMOS inputs at minimum length, for the lowest Vtn. At L = 0.15 um the
booster's own gain was too low for the OTA's 84 dB (`ota_ac` at tt gave 71 dB), and the booster's phase
margin was near 30 degrees. Fix: inputs 14/0.5 um, which lose about 60 mV of Vtn headroom against
minimum length, and a 16/0.6 lvt mirror; `booster_ac` at tt prints 50.3 degrees for booster_p in
the CI run.
This departs from the plan. The headroom it costs shows at sf_cold, where `step` puts
`boost_shift_mv` at 6.2 against the limit of 2.

## DC gain short of 84 dB
`ota_ac` at tt printed `gain_db` 79.6. An operating-point breakdown put the lower half of the
output resistance at 3.8 Mohm and the upper at 7.5 Mohm. booster_n had a gain of only 20, because
its L = 0.22 um input pair ran at 0.28 V across it with 31 uS of gds. Fix: booster_n's inputs are
60/0.75 um, which raises its gain to near 90; `ota_ac` at tt now prints 85.8 dB (CI run). A longer booster_p
mirror (21/0.8 um) gave 86.6 dB but left booster_p at 45.6 degrees in `booster_ac`, so it was not
kept. The larger inputs load the fold nodes, and `hold_ac` at tt moved from 79.8 to 77.1 degrees.

## Bias replica oscillating at 75 MHz
`step` at tt reported a settling time of 548 ns, and the waveforms showed `vref_p` swinging 43 mV
at 75 MHz, with the PMOS cascode sources and the output common mode following it. Cause: in the
replica branch that makes `vref_p`, the decoupling capacitor sat on `vref_p`, which is the low
impedance node of the branch's two-node loop, and the gate node `gp_rep` carried only its own
parasitics. Both poles then fell below the loop's crossover. Fix: 1.25 pF on `gp_rep` and 0.2 pF
on `vref_p`, which keeps booster kickback on `vref_p` near 8 mV; the NMOS replica got the same
change, although it had not oscillated.

## Step window ran into the next stage's sampling kick
With the slower phase generator, p2 fell later, so the window that `step` judged ran past the
instant when the bench's next stage opens its switch. The kick of that switch then looked like a
settling error at the end of each hold. `step` now ends each hold 0.5 ns before the next stage
samples it, and `sample` and `offset` read their held values at that same instant (they had read
them 0.7 ns after the switch opened). Unit tests with a kick after the sampling instant cover
both posts. The old instant flattered `sample`: at tt it read 94.2 dB of SFDR from the kick's
transient, while the held value, which stays put from 20 ns to 0.5 ns before the next stage
samples, gives 73.7 dB, set by the third harmonic (`sample` at tt, schematic).

## Hold noise above the budget
`noise` at tt, 85 C prints `total_uv` 312, of which 308 is the hold part. A per-device breakdown of
the hold-phase `.noise` (taken before the booster_n change, at 285 uV) put two thirds of it in the
folded core: the sinks and the NMOS cascodes about 96 uV each a device, the input pair 56 uV each.
The sinks' gm is above the input pair's, and the cascodes' noise reaches the output above the
boosters' bandwidth through the fold node's capacitance. The row stays in `signoff/pending` with
this figure.

## Output common mode off by 17 to 36 mV at the corners
Open. `ota_ac` at ss_cold, ff_hot, sf_cold and fs_hot puts the outputs 17 to 36 mV from 0.9 V,
so it and the other operating-point benches read no figure there. The sources and sinks run only
60 to 80 mV above Vdsat, so a few millivolts of difference between their VDS and their
references' (booster offset, the replica branches) moves their currents by 2 to 4 %, and the tail
sees 0.2 to 0.6 V more VDS than its reference. The CMFB absorbs the sum through the 40 % of the
sources that it drives. The `offset` samples at tt show the same mechanism under mismatch: the
held common mode spreads from 0.81 to 1.01 V over 30 samples.
