# Design notes

Failures met while building the design, each with its cause and fix. Figures come from single
`signoff sim` runs of the named bench, on the schematic at tt, made while designing at the state
the note describes, unless a note names another source (the extracted core, an operating point)
or a CI run.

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
this figure. Closed by the scale of the hold network and the bench that reads the
noise on the next stage's capacitor: the clean-clone run of 12dd44c reads 126 to 148 uV at 85 C
over the corners, on the extracted core.

## Output common mode off by 17 to 36 mV at the corners
Closed by the redesign below (1:4 references, the sinks' reference copied from the tail and source
references); the first cut's note follows.
`ota_ac` at ss_cold, ff_hot, sf_cold and fs_hot puts the outputs 17 to 36 mV from 0.9 V,
so it and the other operating-point benches read no figure there. The sources and sinks run only
60 to 80 mV above Vdsat, so a few millivolts of difference between their VDS and their
references' (booster offset, the replica branches) moves their currents by 2 to 4 %, and the tail
sees 0.2 to 0.6 V more VDS than its reference. The CMFB absorbs the sum through the 40 % of the
sources that it drives. The `offset` samples at tt show the same mechanism under mismatch: the
held common mode spreads from 0.81 to 1.01 V over 30 samples.

## Operating-point benches with a common-mode integrator
The operating-point benches now hold the output common mode with a bench-only integrator on
`cmfb` (`bench/cm_hold.inc`). Three things went wrong on the way. At a DC gain of 1e6 the
operating point at fs_hot failed to converge, and ngspice's transient fallback, which cannot charge
the integrator's 1 F, returned outputs at 0.2 V. Without a limit on the drive, a converged solution
at tt put `cmfb` 608 V below `vbp`, where the models no longer turn the sources on. And a path of
1 Tohm into `cmfb` let gate leakage move it by 100 mV. The drive is now limited to `vbp` +-0.5 V
and reaches `cmfb` through 100 Mohm. Convergence still came and went erratically with the gain and
the corner (track at ss_cold failed at a gain of 1000 and converged at 100 and 300), so each
operating point starts from outputs at half the supply and tries gains of 1000, 300, 100 and 3000
until the outputs sit within 1 mV. Once that holds, the AC figures do not depend on the gain.

## Device probes that the extracted core does not have
`ota_ac` first read each stack device's margin through `@m.xota.xcore.xm4...` probes. The
extracted core is one flat subcircuit with renumbered devices, so those probes voided every run on
the layout. ngspice's `show` listing gives every device's VDS and Vdsat, but cuts names to 20
characters. The post now takes the least VDS - Vdsat over the OTA's conducting devices and names
the worst one. On the schematic the name still tells the core from the boosters.

## Next-stage on-resistance read from an unconverged operating point
`noise` at sf_cold printed 159 uV after the retry of gains went in, against 203 uV before. The
next stage's on-resistance was read from the first operating point, before any retry, and that
point had not converged (873 Ohm instead of 323 Ohm). It is now read from the track operating
point once the outputs sit within 1 mV.

## ngspice lists noise by device only with a summary interval
`print all` after `noise` gave only the totals on the whole circuit. Per-device totals appear
only when the `noise` command is given its last argument (points per summary), which `noise`
now passes.

## Via cuts missing from the drawn core
The first LVS of `fantail_ota` found 124 nets in the layout against 32 in the schematic. The via
areas were sized around centres off the 5 nm grid, rounding left some 0.255 um wide, and Magic
places no cut under 0.26 um, so it wrote the metal without the cut. The script now snaps each
via's centre to the grid before sizing it.

## Magic's via surround on the generator's columns
Magic's full rules flagged 4125 via1 surround errors where a via sits on the generator's 0.23 um
source and drain columns or on a guard-ring strip. Magic checks the surround inside one cell, and
those columns are narrower than the via. Each via now gets its own metal 1 patch in the same cell.

## Metal 3 of one net too close
Drops of one net 0.19 um apart broke m3.2, and partly overlapping drops put via3 cuts 0.03 um
apart. Drops of one net now share a column exactly or keep the full spacing, and a blocked drop
moves along its strap in 0.4 um steps.

## Guard-ring cells redefine the boundary
The kit's guard-ring procedure sets `FIXED_BBOX` on its cell, so flattening warned once per ring
that the boundary was redefined. The ring cells now clear that property.

## Wiring on the fold nodes and outputs
With the first-cut sizes, `signoff extract signoff/fantail_ota.toml` put 141 to 146 fF of wiring on
each fold node and 152 to 154 fF on each output, against estimates of 20 and 50 fF; the open-loop
phase margin of `ota_ac` at tt fell from 68.8 degrees on the schematic to 63.8 extracted. With the
redesigned sizes (the capacitors summed net by net in the extracted netlist) each fold node carries
180 fF, each PMOS cascode source 283 fF and each output 152 fF. About two thirds of it is coupling
inside the device units, between the columns, straps and gates of the many 2 um fingers: moving
the signal links inside the rows shortened the fold-node metal 4 by a quarter but moved the totals
by less than 1 %, and moving the gate contacts away from the drains took about 7 fF off each net.
Wiring alone is 30 % of the 0.6 pF budget on a fold node and 47 % on a cascode source, and the
devices are already over that budget (the PMOS cascode's gate-source capacitance is about 2.6 pF).

## Finger count changes the kit model's current
The extracted core is a device for each finger, and the kit's model gives a multi-finger device a
different current from the same fingers drawn apart: at tt one pfet_01v8 of W=46, nf=23 gave 77.3
uA where 23 separate 2 um devices gave 83.2 uA, and an nfet_01v8 of W=70, L=1, nf=35 gave 814 uA
against 757 uA (single-device operating points). The mirror ratios of the layout therefore differ
from the schematic's: at sf_cold `cmfb - vbp` moved from +26.8 mV on the schematic to -22.4 mV
extracted, and the extracted gain there was 3.4 dB lower. The schematic with every finger as its
own instance, which would confirm the cause, has not been run. `sample` at tt on that extracted
core read 66.4 dB of SFDR, with the held common mode drifting from 0.93 to 0.89 V over the record
and `cm_settle` at 33 mV; the merge into multi-finger devices below removed the difference.

## Whole-circuit benches slow on the extracted core
Magic extracts the drawn core finger by finger, 519 devices with the first-cut sizes, and
`sample` at tt on that netlist had not finished after 12 minutes, against 3 minutes on the
schematic. The redesigned OTA has about twice as many fingers, which would put CI past its 30
minutes. `make extract` now extracts the core itself, finger by finger, and
`layout/merge_fingers.py` joins parallel fingers of equal size and terminals into one instance
with `m`; both configurations simulate that netlist (`extracted`). LVS still matches it, and
`ota_ac` read the same gain on it as on signoff's own extraction at every corner (85.98 dB at tt,
66.56 dB at sf_cold, first-cut sizes). Magic's own merge was tried first and was wrong: it kept the
first finger's junction area, which can be a whole node's, and multiplied it by M, so `xp_n`
carried 12,486 um2 of junction against 232 um2 on `xp_p`, and the extracted sf_cold gain moved
from 86.27 to 83.84 dB between two layouts that differ only in the side of the gate contacts. The
script gives each merged instance the areas the kit's symbols use, and the same layout reads 86.48
dB.

## PMOS cascode well from a drop that grew with temperature
The well of the lvt PMOS cascodes was first held a fixed multiple of the core's R*I below
`vref_p`. That drop grows with temperature, so at fs_hot the cascode's threshold fell to 16 mV,
booster_p's tail and mirror went into triode, and booster_p's gain fell to 8 (`ota_ac`). The well
now sits three quarters of a weak-inversion lvt diode's Vsg below `vref_p`, which follows the
cascode's own threshold: 0.57 V at sf_cold and 0.26 to 0.31 V at the hot corners. The forward
leakage of the well at ff_hot is 6 nA a cascode (single operating point).

## booster_p gain at the corners
With 12/1.5 inputs and a narrow lvt mirror, booster_p's own gain read 21 to 25 at sf_cold, fs_hot
and ff_hot (`ota_ac`). Its gain is the input's gm over the two drains' gds, and at fs_hot the
mirror keeps only about 0.55 V. Inputs of 32/1.5, a 384/2 mirror and the deeper well bring it to
at least 40 at every corner and at +-FS.

## Common mode across the corners
With the sinks' reference fed from the core's PMOS mirror, `cmfb` sat 25 to 60 mV from `vbp`
across the corners (operating point with the common mode held). The sinks' reference current is
now copied from the tail and source references, and `ota_ac` prints `cmfb - vbp` from -7.9 to
13.4 mV.

## Gain at fs_hot
The sinks and sources worked near their knee with gm/gds around 22, the fold node was 1.5 kOhm,
and `ota_ac` read 82.2 dB at fs_hot. Longer sinks (1.5 um), sources (1 um) and NMOS cascodes
(0.75 um) gave 85.5 dB. Three attempts at the architecture's 86 dB fell short there (82.8 dB with
wider sources, 85.0 with the longer devices, 85.5 with an 8/3 booster_n mirror and 1024 um
cascodes): at 1.71 V and 85 C the cascodes sit 50 to 60 mV from their knee at full scale, where
gm/gds collapses. The specification's 84 dB is met.

## booster_n noise
booster_n's 22/1.5 NMOS mirror had as much gm as its inputs, and this kit's NMOS is the noisier
device: booster_n gave 90 uV of the hold noise at tt, 85 C (`noise`). An 8/3 mirror gave 67 uV.

## Booster doublets at the hold crossover
With both boosters near the hold loop's 250 MHz crossover, `hold_ac` read 50.6 degrees at
ss_cold, and a faster booster_n made it 41.5. A 0.13 pF MIM load on booster_n's output gives 62.0
degrees. A load on booster_p made no difference, so it has none. The boosters therefore stay at
80 to 135 MHz, well below the architecture's 450 to 700 MHz, and the doublet's tail is judged in
`step`.

## Phase unwrapped once round in booster_ac
`booster_ac` at ss_cold printed -285.7 degrees for booster_p at the normal DC paths and 74.3
degrees with the paths ten times larger. The phase is unwrapped from 1 kHz and had gone once
round. The margin is now brought into (-180, 180] degrees.

## Top-plate switches set HD3 at tt
With 90 um top-plate switches, `sample` at tt read 72.2 dB, set by HD3, and the same figure at 156
kHz showed that the error did not depend on frequency. When the switch opens, its channel charge
splits between `vcmi` and the summing node in a ratio set by the input gate's resistance, which
moves with the signal. The switches are now 22.5 um, and tt reads 86.1 dB. Their resistance sits
at a fixed voltage, so this costs no linearity in tracking.

## Input gate sized for HD3 rather than flatness
At ss_cold the remaining HD3 grows with input frequency, so it comes from tracking. A wide PMOS
adds channel charge that the 50 Ohm source must supply, which is why doubling the whole gate bought
only 2.6 dB. A wide NMOS with a modest PMOS (360/270) gave the best worst case over the corners,
76.9 dB at ss_cold (first-cut OTA). No plain transmission gate stays flat to +-20 % at ss_cold
(best spread over every width pair tried, 0.54 to 1.40 of the mean; tying both bodies to the signal
came near it but needs a deep n-well under the NMOS), so the gate's spread is reported instead
(`sampler_ron`, 2.05 of the mean at 1.0 V). Near fs/2 the same tracking error sets 64.3 dB at
ss_cold (`sample` with a 4.84 MHz tone, first-cut OTA), below the 66 dB of the `sfdr` row.

## Flip gates and hold noise
Read at the OTA outputs, the flip gates' share of the hold noise stays near 80 uV at any width,
because above the loop bandwidth it behaves like kT/C. On the next stage's capacitor, with its
switch as a noiseless resistor, it falls from 30 to 13 uV as the gates widen (20/60 to 120/360),
while their junctions slow settling (8.7 ns at 60/180, 10.6 ns at 120/360, tt, first-cut OTA).

## Preset without loading a divider
The first cut's clamps pushed the OTA's common-mode current into the 100 kOhm `vcm` divider. A
reset-only amplifier now senses the outputs and `vcm` on its gates and drives `cmfb`, so `vcm`
stays at half the supply in reset, and the amplifier draws under 1.3 nA in normal operation. The
Tian probe's phase could not be read in reset (it unwraps through two integrators), so its
stability was shown with a 20 us transient at every corner that kicks the outputs: they return to
within 2 mV of `vcm`.

## Source vias missing on light columns
LVS of the refitted core found 24 lvt NMOS and 70 lvt PMOS in the layout against 2 and 8 in the
schematic. The generator's via coverage "+N" went through Tcl's `expr`, which drops the plus sign,
so the vias were centred and the bottom source strap missed them. The coverage is now built as a
string.

## No room for drops between the PMOS cascode rows
Drops from the row above and the row below crossed in the shared channel, and the narrow booster_p
units ran out of places. The channel now lists the upper row's nets at its top and the lower row's
at its bottom, and a drop searches the whole strap in 0.1 um steps for a free column.

## MIM capacitor pin too close to its plates
Magic's capm.11 and KLayout's capm.2b_a and m3.3cd flagged booster_n's output capacitor, whose
top-plate pin sat 0.33 um from the bottom plate. The pin now sits 1.45 um out, and each plate
keeps metal 3 away for 1 um around it.

## Start-up fault not caught
`signoff run signoff/fantail.toml --only faults` reported that `startup` failed without the fault
too. The run simulated the first-cut drawn core with the redesigned bias generator, because the
layout had not yet been refitted. With the refitted core, `startup` passes at every corner
(0.36 to 1.44 us after a 1 us ramp).

## Merged fingers as copies with m
The first merged extraction gave each device's fingers as one 2 um finger with `m`. `make test`
then read `cm_mismatch` at 74.6 mV (3 sigma of 30 samples) and `cm_settle` at 5.9 mV at fs_hot,
against 24 mV and 0.12 mV on the schematic. Copies made with `m` share one mismatch draw, so each
device mismatched like a single finger, and the kit's model gives a multi-finger device a
different current from the same fingers apart (see above), so the core's mirrors no longer matched
their schematic-drawn references in the bias generator. `layout/merge_fingers.py` now writes each
device as one instance of the total width in that many fingers, as the schematic draws it:
`offset` at tt then read 24.6 mV of held common mode at 3 sigma and `sample` at fs_hot 0.28 mV of
`cm_settle`, on the extracted core.

## Settling on the extracted core
`step` reads 11.4 to 14.9 ns over the corners with the OTA's schematic, and 12.4 to 18.1 ns with
its extraction (clean-clone run of 12dd44c), against the architecture's aim of 10 ns. The worse
of the two holds is always the full-scale one, from -FS to +FS, which slews first; the hold from
reset settles in 10.4 to 12.4 ns. `hold_ac` puts the hold loop's crossover at 121 to 167 MHz,
where the plan had 320 MHz: the hold network is 1.5 times larger, Cc and Cr are 0.54 pF each to
cover the controlled gate, and the PMOS cascodes' 1024 um drains and the core's wiring load the
outputs. Flip gates of 40/120 and 60/180 in place of 80/240 gave 16.4 and 16.6 ns at tt, 17.9 and
18.0 ns at fs_hot (`step`, extracted core), so the gates were kept. The specification's 20 ns is
met at every corner, with 1.9 ns to spare at fs_hot.

## What the system model says sets SFDR at tt
The model (`model` at tt, extracted core) reads 84.70 dB of SFDR on the 64-sample record, where
`sample` reads 86.04 dB. HD3 sets both, at -84.70 dBc in the model against -86.04 dBc, and HD5 is
-95.28 against -93.28 dBc. Taken one at a time, the model's mechanisms give 84.71 dB for tracking
alone, 128.6 dB for the OTA's fitted static transfer alone, and nothing measurable for settling
with slew, since the hold loop settles within microvolts in the 47 ns hold. So at tt the input
gate limits linearity, as the frequency sweep in `doc/sweeps.md` already suggested. What matters
is the even part of its on-resistance against input (3.4 Ohm at 0.5 V, 27.5 Ohm at 1.17 V in
`model_sampler`). Both sides lag by C*R(v)*dv/dt with the same even part, which the differential
output does not cancel, and that gives HD3 = C*r2*A^2*omega/4 for R = R0 + r2*(v - 0.9 V)^2. The
model stays 1.3 to 1.9 dB below the transistors from 1.1 to 4.8 MHz (`doc/model_sweep.md` against
`doc/sweeps.md`), so the gap does not grow with frequency.

## Tracking mechanisms tried in the model
The input gate's own capacitance also moves with the input. An AC run of the sampler in track at
1 MHz, with Cs and the plate's wiring capacitor (3.03 pF) taken off, leaves 1.05 to 1.74 pF at
each input over 0.5 to 1.3 V at tt, largest near 1.0 V. Charged through the 50 Ohm source, its
even part lags the sample the other way from the on-resistance's, so the two partly cancel in
HD3. The charge that each top-plate switch leaves on its floating plate when `p1e` opens also
moves with the level sampled (a transient of the sampler alone, with the OTA's input as a load
from the feedback factor, gives 4.18 to 4.30 mV on each Cs at tt). We added each to the model in
turn, and read `model` at tt and ss_cold on the extracted core against `sample`:

| Model | SFDR at tt (dB) | SFDR at ss_cold (dB) |
|---|---|---|
| `sample` (transistors) | 86.04 | 77.02 |
| on-resistance, finite gain, settling (the model as it stands) | 84.70 | 79.89 |
| and the gate's own capacitance | 90.10 | 78.83 |
| and the top-plate switches' charge | 89.97 | 74.12 |

Each addition moves the model towards the transistors at one corner and away from them at the
other, and with them the model misses at tt by more than the 3 dB that it is allowed.
The model therefore keeps the on-resistance alone, which is within 1.4 dB at tt and 2.9 dB
optimistic at ss_cold. The HD3 of this input network is a difference of terms of similar size,
so a model of it needs more than their first-order forms.

## A narrower PMOS in the input gate is not enough to show in the model
For the second circuit fault we first took a dropped zero in the negative side's PMOS input switch
(W = 27 instead of 270). Its on-resistance rises to 271 Ohm near 1.2 V, but the model still reads
71.0 dB, above the 66 dB of `model_sfdr_long`. The same PMOS on `p1t` instead of `p1b` conducts in
hold and stops `model_hold` at its operating point, so the model fails to run instead of reading a
low figure. The fault in `tests/faults/sampler_standard_vt.patch` draws the whole negative input gate from
standard-Vt devices, and the model reads 60.7 dB with it.

## A release at a rising edge made a zero-width hold in Icarus
The first run of the logic testbench failed its ordering checks on every release placed in the
same time step as a rising edge of `clk`. The kit's functional gates have no delay, so the NAND saw
`rst_n` before `clock_n` fell and passed a zero-width hold through the phase latch. In silicon this
is a runt shorter than one inverter delay, as for any release while `clk` is low. The testbench now
releases 50 ps after the rising edge, as the transistor benches do.

## Icarus misreads `$isunknown` of a concatenation
Icarus 13 returned 1 for `$isunknown` of a concatenation of known wires, so the reset test counted
unknown outputs that were not there. The testbench uses the XOR reduction (`^bus === 1'bx`)
instead, which works in Icarus 12 and 13.

## abc reused a NOR gate and picked a power-domain cell
Mapping the hold counter added a third `nor2_1`, which broke the synthesis script's count of the
latch's NOR gates, and abc also picked `lpflow_isobufsrc_1`, a cell meant for multiple power
domains. The script now checks the latch's gates by instance name, and the `lpflow` and `probe`
cells are kept out of the mapping, as in the stock flow.

## The logic testbench sees the order of the phases, not their timing
With zero-delay gates the p1e lead is only an order of events. A trial copy with p1e taken after
the delay cells passed the testbench, and so did one with the latch fed back ahead of p2's buffer.
The leads in time are therefore judged in ngspice, on the routed netlist: `sample`, `step` and
`offset` write no figure unless p1e leads p1 by at least 0.3 ns and p1 and p2 don't overlap.

## The clock tree walked into the phase generator
The stock tree builder followed `clk` through the generator's inverter and NOR loop and stopped
with ODB-0370 on the first don't-touch cell. `set_sense -stop_propagation` in the SDC did not help,
because the tree builder finds its clock nets without it. The SDC now disables the arc of the
input inverter `u_clock_inv`, which is safe because the phases clock no register inside the block.

## The clock inverter on the tree
With the hold counter, `clk` gained five flip-flops and the tree builder moved every load of `clk`
onto its buffers, the don't-touch `u_clock_inv` included, so it stopped with ODB-0370 again. A
don't-touch on the `clk` net did not keep it off. The flow releases that one cell while the tree is
built (`PRE_CTS_TCL`) and keeps it again afterwards (`POST_CTS_TCL`). The generator then sees
`clk` through a clkbuf_2 leaf, and `gen_spice.py --routed` checks that every cell instantiated in
the RTL comes through unchanged.

## A flow that always reran
With `SYNTH_NETLIST_FILES`, ORFS copies our netlist but never writes
`1_1_yosys_canonicalize.rtlil`, so its make reran every stage on every call, and the `flow` bench
would have routed a second time inside `signoff run`. `flow/run.sh` compares the dates of the
netlist and the `flow/` files with the last report instead, and starts afresh only when one of them
is newer. A second call takes under a second.

## OpenSTA does not stop on errors
OpenSTA carries on after an error in a script, for example a SPEF that it cannot read, and still
prints a slack. `flow/run.sh` fails on any error line in its log and reports unannotated nets. The
only one is the output of the tree's dummy load, which is left unconnected.

## The hold counter costs simulation time
The counter takes `fantail_clkgen` from 92 to 286 transistors, and the stock clock tree (three
clkbuf_8 and a dummy load) added 64 more. Alone in a 2.8 us transient at tt, from its transistor netlist, the generator took 22 s
before the counter, 82 s after it and 108 s routed; a tree of clkbuf_2 brought the routed netlist to
88 s. A trial netlist whose counter clock was gated off by a kit clock gate once `ready` rose
was slower, not faster (41.7 s of analysis against 33.2 s for the same 2.8 us transient, unrouted,
with 35,192 time points against 34,959). The benches' largest time step already sets the number of
points, and every transistor is evaluated at each of them, so only fewer transistors would help. `step`, which simulates two
generators, went from 117 to 133 s to about 440 s at tt, and `sample` from 170 to about 360 s.

## Hold noise low with the hold counter
With the hold counter in the phase generator, the `op` before each analysis of `noise` converged
by gmin stepping, but every `.noise` analysis computed its own operating point by ngspice's
transient fallback. At tt and 85 C the hold noise read 104 uV with the 100 MOhm paths and 96 uV
with them ten times larger, where it had read 132 uV for both, and a longer fallback transient
moved it to 74 uV, so the figure followed the fallback and not the circuit. The mapped netlist
without the clock tree mended tt, but a clean-clone CI run of d071b6e still read 91 to 108 uV at
ff_hot, sf_cold and fs_hot, with the two paths apart by up to 8 uV. The cause is the counter's
flip-flops: with `clk` held still, each holds a bit in a latch that has no unique operating point.
`noise` and `hold_ac` now take the generator without its counter (`gen_spice.py --static`, with
`ready` tied low by a kit tie cell), since their phases are static and the counter drives only
`ready`. The hold noise then reads (`noise` at each corner, extracted core) 128.5, 142.5 and 132.5 uV at sf_cold, ff_hot and fs_hot, each
within 0.05 uV of its figure with the larger paths.

## Whole-circuit benches slowed by the routed generator
The hold counter and the clock tree made `sample` 1.7 to 2.1 times and `step` 3.5 to 4.5 times
slower, and the first clean-clone run of the whole CI took 28 minutes on 8 cores, 24 of them in
the benches. The counter's flip-flops add device evaluations at every time point, not time
points. With KLU as the linear solver `step` (tt, extracted core) took 285 s against 380 s with the default
solver, its settling unchanged to 0.01 ns. `sample` and `offset` also take a largest step of 200
ps in place of 100 ps, which took `sample` at tt to 176 s. SFDR read 76.96 dB at ss_cold at
both steps and 85.89 against 86.34 dB at tt, where the same deck moves by 0.1 to 0.4 dB between
solvers alone, and the offset did not move in its fourth digit. `.noise` is not supported with
KLU in ngspice, so the option is set in those three decks only.

## What sets HD3 at tt, read on the transistors
`sample` at tt (extracted core, the other blocks as schematics) with the tone at 156.25 kHz reads
HD3 at -94.87 dBc (SFDR 94.87 dB, run of 91f8446), against -86.09 dBc at 1.09 MHz (the same deck at `reltol=1e-5` and a 50 ps
step) and -79.76 dBc at 2.34 MHz (`doc/sweeps.md` at 0b1b727). Above 1 MHz HD3 rises by 20 dB a
decade, which is the input gate's tracking error (the even part of its on-resistance, HD3 =
C*r2*A^2*omega/4, as the model note above gives). It lags the signal by 90 degrees, so it adds in
quadrature to a part that does not depend on frequency. Taking the 156 kHz figure as that static
part (about -95 dBc, left by the top-plate switches' charge and the OTA's finite gain over the
swing), the tracking part is -86.7 dBc at 1.09 MHz, and scaled with frequency it predicts -79.9 dBc
at 2.34 MHz against -79.76 dBc read. At tt the input gate therefore sets SFDR, and the hold loop
and the OTA lie about 9 dB below it.

## The settling row read overload recovery
The first `step` bench skipped p1r before its last track, so its last hold began from an open-loop
rail (-1.28 V differential at tt, both cascodes in triode), and the 16.8 ns that the row read was
recovery from that rail. The bench now steps the hold itself. In the second long hold, after 250 ns
at -FS, a 0.5 ns current pulse moves a charge of Cs times 0.6 V from one summing node to the other,
which steps the outputs by 1.2 V differential with the loop closed and nothing else changed. Just
before the pulse the bench stops, writes each OTA device's VDS, Vdsat and current, and resumes, and
the post refuses the figure if a conducting device is out of saturation there. The open-loop case
is kept as the row `overload_recovery` (at most 20 ns), and the hold after the output short is
printed beside them as `settle_reset_ns`. The pulse's charge is set from Cs in the deck, so the
post also checks that the step is 1.2 V within 5 %.

## p1r opened with p1
p1r was buffered from `late_p1`, so it opened together with the input gates. Through the
non-overlap gap the OTA then ran open loop while the gates' charge kicked the floating plates, and
at the start of p2 the output already read -0.28 V for a +0.6 V target with the sinks out of
saturation. p1r now comes from a NOR of `late_p2` and `p2`, so it stays closed through both gaps and
opens as p2 closes. Taking `p2` itself as well keeps p1r from closing before p2 has opened at the
end of a hold.

## Junction areas of the merged extraction
The extraction used to take each merged device's drain and source areas from the kit's formula for
its total width and finger count. The layout splits devices into units, each with its own end
strips, so the outputs' drain area came out 10.6 % below the drawn one, and the finger netlist
behind it, flattened from a hierarchical extraction, counted the p side's areas twice. The core is
now flattened before extraction (`layout/extract.tcl`), and `layout/merge_fingers.py` sums each
merged device's AD, AS, PD and PS from its extracted fingers.

## A fresh clone could not run make sample
`sample` depended on `all` only, so on a fresh clone it stopped for want of the OTA's schematic
netlist. `sample`, `crossings`, `sweeps` and `model_sweep` now depend on everything they simulate,
and `.ci/run` runs `make sample` on its clean checkout and fails unless it prints an SFDR. The
xschem recipe also fails when a netlist holds a missing symbol, since a netlist with devices marked
`IS MISSING` was otherwise taken as up to date by every later build.

## An outer make -j broke the flow
`make -j4 all` stopped in the OpenROAD flow with no rule for `2_1_floorplan.sdc`: the outer make's
jobserver reached ORFS's own make, whose floorplan rules then ran out of order. `flow/run.sh` now
clears `MAKEFLAGS` before it calls ORFS, which keeps its own `NUM_CORES`.

## Booster arrays
The booster input pairs and booster_p's mirrors ended without dummies, booster_n's one-finger
mirror sat side by side, and the second copy of each booster was a translated copy of the first.
On the extracted core `gp_p` saw 60.4 fF to its booster's mirror node against 57.0 fF for `gp_n`.
Each booster array now has a two-finger dummy at both ends, booster_n's mirror is drawn in two
fingers per device as dummy, M4, M5, M5, M4, dummy, and every group of the second copy is placed as
the mirror image of the first, its units reflected and its drops searched outwards in the other
direction. Most of the remaining difference came from the tracks: beside the mirror rows `gp_p` ran
next to the mirror track and `gp_n` one track further, so the two outputs now share one track
there (each on its own side of the axis), and in the NMOS channel `gn_p` and `gn_n` lie on either
side of the mirror track. Extracted at 2729385, `gp_p` and `gp_n` see 60.2 fF each to their mirror
nodes (209.15 against 209.12 fF in all), and `gn_p` and `gn_n` 79.74 against 80.68 fF in all
(before, 75.71 against 76.01 fF without the dummies).

## A largest step of 100 ps in step
With the true step and its three long holds `step` ran 3060 ns, and at a 50 ps largest step it took
418 s of analysis time at tt (extracted core, 590ecdd). At 100 ps it took 198 s and read the same
figures to 0.01 ns (settle_ns 17.316 against 17.316, settle_reset_ns 11.811 against 11.804,
overload_ns 17.097 against 17.100), since the solver's own error control already shortens the step
on every edge.
## Hold network at 2 pF
Cs went from 3 to 2 pF a side (31.5 um square MIM), the low end of the architecture's range, to
lower the input gate's RC and the hold loop's load. The CMFB's capacitors went down with it,
Cc and Cr from 0.54 to 0.36 pF and the capacitor from `cmfb` to `vdd` from 0.3 to 0.2 pF. Note
that 2 Cc (0.72 pF) is now below the 1.08 pF of source gate that `cmfb` drives, where the
architecture sizes Cc to cover it. The division from the outputs to `cmfb` falls from 0.44 to
0.36, which lowers the common-mode loop's gain but leaves its static level alone, since that is
set by the charge on Cc.

### Noise estimate
`noise` at 85 C on the schematic, with the final sizes (Cs 2 pF, Cc and Cr 0.36 pF, input gate
900/420):

| Corner | Cs (pF) | Summing node (pF) | Feedback factor | Sampled (uV) | Hold (uV) | Estimate (uV) |
|---|---|---|---|---|---|---|
| tt | 2.00 | 3.04 | 0.66 | 87.3 | 141.3 | 166.1 |
| ss_cold | 2.25 | 3.22 | 0.70 | 80.3 | 127.4 | 150.5 |
| ff_hot | 1.77 | 2.89 | 0.61 | 96.0 | 153.8 | 181.3 |
| sf_cold | 2.00 | 2.96 | 0.68 | 86.4 | 137.2 | 162.2 |
| fs_hot | 2.00 | 3.12 | 0.64 | 88.3 | 142.1 | 167.3 |

Every process corner is under the 200 uV that the architecture aims at, and ff_hot, where the
MIM capacitors are 11 % small, is the worst. Before the CMFB and input gate changes tt read 166.1
and ss_cold 150.5 uV, so neither change moved the noise. The sampled part is above 2kT/Cs (70.3 uV
at 2 pF and 85 C) because each summing node carries about 1 pF besides Cs, mostly the OTA's input
pair, so the charge frozen when `p1e` opens is that of 3 pF and reaches the output through 2 pF.
That is 2kT/(beta*Cs) with a feedback factor near 0.66, not the 0.85 that the budget assumed. The
post now prints `feedback_factor` beside the two capacitances so that the figure can be checked
by hand.

### Common-mode loop with the smaller Cc
`hold_ac` on the schematic puts the common-mode margin at 68.5 to 69.6 degrees over the corners
(the track phase is the worse one) and the differential margin at 74.7 to 79.6 degrees, with the
hold loop crossing over at 113 to 166 MHz. `sample` reads `cm_settle` under 0.2 mV at every corner
it ran. The crossover is close to the 121 to 167 MHz that the drawn design read at 3 pF on its
extracted core. A smaller Cs lowers the feedback factor as well as the load, and the wider input
gate adds junction capacitance on the bottom plates, so we did not expect much more. We have no
schematic figure at 3 pF to compare with.

### Input gate near fs/2
The 31/64 fs tone sets the row `sfdr_nyquist`, and at the cold corners its HD3 comes from the
tracking lag through the input gate. We sized the gate with a short transient of the sampler
alone in track (50 Ohm sources, the OTA's inputs as 1 pF, top plates on `vcmi`), reading the
harmonics of the differential voltage across Cs over 31 cycles. It agreed with `sample` on the old
gate at 3 pF at ss_cold (HD3 -64.3 against -64.2 dBc) and on the 900/270 gate at sf_cold (-66.1
against -66.0 dBc), so it ranks gate sizes in about a minute where `sample` takes five. Its
figures, in dBc:

| NMOS/PMOS (um) | Cs (pF) | ss_cold HD3 | ss_cold HD5 | sf_cold HD3 | sf_cold HD5 |
|---|---|---|---|---|---|
| 360/270 | 3 | -64.3 | -82.0 | | |
| 360/270 | 2 | -66.7 | -84.0 | | |
| 360/400 | 2 | -66.2 | -76.7 | | |
| 540/270 | 2 | -69.8 | -85.4 | | |
| 540/180 | 2 | -74.3 | -72.2 | | |
| 720/270 | 2 | -72.6 | -77.4 | | |
| 720/180 | 2 | -83.7 | -69.1 | | |
| 900/225 | 2 | -81.0 | -70.6 | | |
| 900/270 | 2 | -75.4 | -74.1 | -66.1 | -70.6 |
| 900/360 | 2 | -71.8 | -81.8 | -68.8 | -71.8 |
| 900/420 | 2 | -70.6 | -89.9 | -70.2 | -72.4 |

The smaller Cs alone leaves only 0.7 dB over the row at ss_cold. The NMOS against the PMOS sets
how the gate's resistance bows over the input range, and the two cold corners pull that ratio
opposite ways: ss_cold, where the NMOS runs out of overdrive near 1 V, wants more NMOS, and sf_cold,
with its slow PMOS, wants more PMOS. A single device of 1080 um finds no model bin in the kit, so
the NMOS stops at 900 um.

Attempts at the row, each read with `sample --at fin=4.84375e6` on the schematic:

1. Cs at 2 pF with the old 360/270 gate: not simulated in `sample`; the transient above puts HD3
   at -66.7 dBc at ss_cold, too close to the row to keep.
2. 900/270, with the `p1t` drivers (XM15 to XM18) scaled by the same 2.5: ss_cold 73.4 dB (HD3
   -75.6, HD5 -73.9, HD7 -73.4 dBc), tt 74.4, fs_hot 76.8, ff_hot 91.5, but sf_cold 66.04 dB (HD3),
   met by 0.04 dB, which is no margin. At 1.09 MHz it read 83.2 dB at ss_cold and 87.5 dB at tt.
3. 900/420, with the `p1b` drivers (XM13, XM14) scaled with the PMOS: ss_cold 70.8 dB and sf_cold
   70.1 dB, both set by HD3. Met with about 4 dB to spare at the two binding corners.

Figures of the final gate, `sample` on the schematic (SFDR in dB):

| Corner | 1.09 MHz | 4.84 MHz (31/64 fs) | Set by, at 4.84 MHz |
|---|---|---|---|
| tt | 99.7 | 89.0 | HD5 |
| ss_cold | 82.3 | 70.8 | HD3 |
| ff_hot | 100.6 | 101.1 | HD3 |
| sf_cold | 83.0 | 70.1 | HD3 |
| fs_hot | 94.9 | 82.5 | HD5 |

The architecture's 74 dB at 1.09 MHz holds at every corner, and `cm_settle` stays under 0.2 mV.
None of this has been run on the extracted OTA or with mismatch samples.

### Back to the 360/270 gate
The clean-clone CI run of 58413e8 (extracted core) put the 900/420 gate's `sfdr_nyquist` at
70.25 dB at worst (sf_cold), but `sample` at tt read 99.82 dB where the model read 90.86 dB, 8.97
dB apart against the 3 dB that the model may differ (`model_sfdr_error_db`). The model has the
gate's on-resistance and not its own capacitance, whose even part cancels part of the tracking
HD3 (Tracking mechanisms tried in the model), and the wider gate makes that term larger. With the
360/270 gate and its first drivers at 2 pF, `sample` (extracted core, `--samples 0`) reads
88.97 dB at tt against 88.18 dB from `model`, 66.48 dB at ss_cold and 69.95 dB at sf_cold at
31/64 fs, 78.99 and 82.15 dB there at 1.09 MHz, and 6.16 mW at tt. That gate is kept: every row
is met, `sfdr_nyquist` by 0.48 dB at ss_cold, and the wider gate waits for a model that carries
the gate's capacitance.


### Settling not read at 2 pF
`step` gave no settling figure with these sizes. At ss_cold the post stopped because the step ran
by 1.602 V, not 1.2 V: the deck injects a charge of `cs` times 0.6 V with `cs` still at 3 pF, and
at 2.25 pF (ss_cold's MIM) that moves each output by 0.8 V. At tt and fs_hot the deck's operating
point failed by every stepping method, and ngspice's transient fallback ran past the 20 minute
limit at fs_hot. The same deck with the old input gate converges at tt by gmin stepping, and
with `.nodeset v(outp)=0.9 v(outn)=0.9` added it converges at tt and fs_hot with the new gate,
to the same outputs (0.952 V at tt, 0.904 V at fs_hot; `op` alone, outside signoff). So the deck
needs `cs=2p` and that start before `step` can judge the hold loop at 2 pF.

The deck now has that start, and the charge comes from a copy of Cs rather than a fixed `cs`:
the MIM capacitors move by corner (2.00 pF at tt, 2.25 pF at ss_cold, 1.77 pF at ff_hot in the
table above), so no single charge steps the outputs by 1.2 V within 5 % at every corner. A ramp
of 0.6 V across the copy, taken from the kit's model at the corner, gives its current to two
current sources on the summing nodes. At tt it carried 1.203 pC, the charge of 2.005 pF.

## Common mode with an offset between the references and their mirrors
Review row 31 found that 4 mV between `vbp` and the PMOS sources at fs_hot put the held common
mode 140 mV above `vcm`, with the CMFB driving 18 % of the source current. `cm_hold` now puts the
same offset, +5 or -5 mV, between each of `vbp_tail`, `vbn` and `vbp` and the devices they feed,
in the direction in which the three add, and reads the held common mode against `vcm` and its
spread over the last eight holds. The CMFB now drives two thirds of each source (M11 and M13,
384/1, against 192/1 for the fixed M10 and M12). All figures below are on the schematic.

`cm_hold` at the final state, held common mode less `vcm` and the spread over the last eight
holds, in mV (rows `cm_offset`, at most 40, and `cm_offset_settle`, at most 1):

| Corner | +5 mV | -5 mV | Worst spread |
|---|---|---|---|
| tt | -21.7 | 14.0 | 0.14 |
| ss_cold | -18.8 | 17.6 | 0.17 |
| ff_hot | -28.2 | 6.2 | 0.22 |
| sf_cold | -18.5 | 16.9 | 0.13 |
| fs_hot | -20.2 | 15.7 | 0.23 |

Each 5 mV now moves the held common mode by about 18 mV, against 25 mV with half of each source
under the CMFB. At ff_hot the held common mode also sits about 13 mV below where `cmfb - vbp` puts
it (that step reads -14.2 and +19.4 mV there). This part comes from the switched capacitors
themselves: it is 4 to 7 mV at tt and fs_hot and under 0.5 mV at the cold corners, and the bias
changes below did not move it.

With the extracted core (the other blocks still schematic, as the sign-off runs `cm_hold`), the
same bench reads, in mV:

| Corner | +5 mV | -5 mV | Worst spread |
|---|---|---|---|
| tt | -20.6 | 15.2 | 0.15 |
| ss_cold | -18.3 | 18.3 | 0.20 |
| ff_hot | -26.0 | 8.7 | 0.20 |
| sf_cold | -17.9 | 17.8 | 0.14 |
| fs_hot | -19.0 | 17.2 | 0.22 |

The steps, in the order they were taken:

| Step | What changed | Worst `cm_offset` | Worst spread |
|---|---|---|---|
| 1 | as found: CMFB on half of each source, `vcm` divider in 10 um units | -33.6 mV, ff_hot | 0.25 mV |
| 2 | `vcm` divider back at 35 um units, tt and ff_hot at +5 mV only | -36.0 mV, ff_hot | 1.00 mV |
| 3 | bias copies in their references' fingers, 10 um divider units | -33.4 mV, ff_hot | 0.25 mV |
| 4 | `vbp` reference at a quarter of the 288 um fixed source | -33.3 mV, ff_hot | 0.25 mV |
| 5 | CMFB on two thirds of each source, `vbp` reference at a quarter of 192 um | -28.2 mV, ff_hot | 0.23 mV |

### vcm divider in 10 um units
The `vcm` divider's units had been cut from 35 to 10 um with no reason recorded. With 35 um
units `vcm` sits behind 50 kOhm and the divider draws 9 uA; with 10 um units it is 15 kOhm and 30
uA (resistor operating point at tt). At 35 um the held common mode still fell steadily through the
record, 0.84 mV at tt and 1.00 mV at ff_hot over the last eight holds (step 2), because `vcm`
moves with the charge that the CMFB's refresh capacitors take from it each period, and it is
slower to come back through the larger resistance. The 10 um units are kept, at a cost of about
37 uW at tt.

### Bias copies in their references' fingers
The kit's corner models shift each instance's threshold by an amount that depends on its finger
width, so each copy must use its reference's fingers. Four copies in the bias generator did not:
XM31 (11 um fingers against XM1's 5 um), XM32 (10.8 um), XM34 (4.7 um) and XM13 (3.75 um
against XM3's 4 um). They became 220/2 in 44 fingers, 110/2 in 22, 10/2 in 2 and 8/2 in 2, which moves
XM32, XM34 and XM13 by +1.9, +6 and +6.7 % in current. XM12 and XM33 feed the booster tail
references and were left as they are, so XM33 is still 32/2 in six fingers of 5.33 um.

### vbp reference
When the CMFB's share went from a fifth to a half, the fixed sources fell from 472 to 288 um,
but the `vbp` reference stayed at 118/1 and 0.1 mA, a quarter of the old source. Cutting it to a
quarter of 288 um (76/1, fed by a 70/2 XM32, step 4) took `sample` at tt from 6.089 to 5.997 mW.
With the sources at 192 um fixed it is now 48/1 with a 96/0.5 cascode, fed 42 uA by a 45/2 XM32,
so its current density is within 2 % of before and XM14, which copies it into the `vbn`
reference, keeps its current.

### Share of the sources under the CMFB
Half of each source met both rows at every corner, but with 6.7 mV to spare at ff_hot and with the
extracted core and mismatch still to come. Two thirds (step 5) leaves 11.8 mV there. The gate on
`cmfb` grows to about 4 pF, well over the 2 Cc that the plan allows for power-up, as half of the
sources already was (about 3 pF against Cc of 0.54 pF); the preset on `init` is what covers
power-up now. `hold_ac` reads a common-mode phase margin of 67.7 to 69.1 degrees at
ss_cold, ff_hot, sf_cold and fs_hot, least in track, and `signoff run signoff/fantail_ota.toml`
passes with `dc_gain` 85.1 dB at fs_hot and 87.3 to 90.2 dB elsewhere (extracted core). `sample`
at tt reads 5.991 mW and `cm_settle` 0.036 mV. The whole-circuit power-up at tt
(`power_up` in `sweeps/sweeps.toml`, extracted core) holds the common mode 2.7 mV from `vcm` in
the ninth hold after release and moves 0.07 mV from there to the sixteenth, so the larger gate on
`cmfb` does not slow the start.

At tt the schematic does not give `hold_ac` a figure: the track phase's operating point leaves
the outputs 610 mV from `vcm` at every integrator gain that the bench tries, at 27 and at 26.9
C. It failed the same way before any change here (the divider alone) and after step 3, and
converged at step 4, so it follows small changes anywhere in the circuit. With the extracted core,
as the sign-off runs it, tt converges and reads 69.2 degrees of common-mode and 77.4 degrees of
differential phase margin.

### PMOS cascode well
The well of the lvt PMOS cascodes (`vwell`) has a 35 by 35 um MIM capacitor (2.5 pF) to VDD. Its
forward bias against the cascode sources and the collector current of the parasitic vertical PNP
(source as emitter, well as base, substrate as collector) are below, from an operating point in
hold with the outputs held at `vcm` (the circuit of `hold_ac`, schematic). The PNP current is the
kit's `sky130_fd_pr__pnp_05v5_W3p40L3p40` at the same emitter-base voltage, scaled by area to one
cascode's 153 um2 of source. Perimeter is left out, so take it as an order of magnitude.

| Corner | `xp_p` | `vwell` | Forward bias | PNP collector current a cascode |
|---|---|---|---|---|
| tt | 1.571 V | 1.158 V | 413 mV | 0.47 nA |
| ss_cold | 1.533 V | 1.005 V | 527 mV | 0.03 nA |
| ff_hot | 1.610 V | 1.296 V | 315 mV | 4.8 nA |
| sf_cold | 1.517 V | 0.949 V | 568 mV | 0.12 nA |
| fs_hot | 1.460 V | 1.200 V | 261 mV | 0.77 nA |

The deepest forward bias is at the cold corners, where the PNP's saturation current is lowest,
and the largest current is at ff_hot, about 5 nA a cascode against about 0.5 mA through it, so
the well can stay where it is. A hand check from the model's saturation current and its
temperature terms gives 4.4 nA at ff_hot and 0.12 nA at sf_cold.
## Boosters above the hold loop
Each booster should cross over above the hold loop and below the fold-node pole, so that its
doublet settles faster than the main loop (Bult and Geelen, "A fast-settling CMOS op amp for SC
circuits with 90-dB DC gain", IEEE JSSC 1990). With Cs at 2 pF and the booster tail references in
the boosters' own fingers, neither booster did, and booster_p's 384/2 lvt mirror put a pole near
35 MHz, below booster_p's own crossover. The table gives the crossovers in MHz before and after
(`booster_ac` and `hold_ac` at every corner, schematic).

| corner | hold loop, before | booster_n, before | booster_p, before | hold loop, after | booster_n, after | booster_p, after |
|---|---|---|---|---|---|---|
| tt | 136.9 | 133.2 | 66.9 | 138.3 | 195.3 | 169.7 |
| ss_cold | 177.5 | 122.1 | 62.4 | 190.8 | 179.7 | 142.4 |
| sf_cold | 174.5 | 129.8 | 66.8 | 182.6 | 182.3 | 154.7 |
| ff_hot | 131.7 | 146.9 | 72.6 | 133.1 | 210.9 | 197.6 |
| fs_hot | 115.7 | 129.3 | 64.4 | 117.2 | 190.6 | 167.7 |

booster_p drives the gate of the 1024/0.5 lvt PMOS cascode. Because the cascode's well sits at
`vwell`, its source follows the gate by only about 0.7, and the gate loads booster_p with about
0.94 pF at tt and 1.0 pF at ss_cold (the probe current over the gate voltage, in a copy of
`booster_ac`). booster_n sees 0.32 pF. booster_p's crossover is therefore near
0.7 gm/(2 pi 1.1 pF), and twice the old input gm had to come mostly from gm/Id, because the
power row leaves little current: `sample` at tt read 6.32 mW before this change. The inputs are
now 96/0.75, near weak inversion, with one more tail finger (0.26 mA).

The mirror's pole goes as its overdrive over L squared, whatever its width. At fs_hot the
mirror's output device keeps only 0.43 V, because the cascode's Vsg is 0.17 V there, and at
sf_cold the mirror's Vsg takes VDS from the reference-side input. So the overdrive can't rise
far, and L sets the pole. L also sets the mirror's gds, which is most of the booster's output
conductance. We swept the sizes in a copy of `booster_ac` with the boosters as parameters: at fs_hot a
128/0.75 mirror puts the pole at 228 MHz but leaves booster_p a gain of 33, while mirrors of 144
to 256 um at 1 um keep about 45. The 144/1 mirror has a fifth of the old gate area, and its pole (the
mirror's gm over both gates and its drains, from the operating point) sits at 137 MHz at fs_hot,
169 MHz at tt and 220 MHz at sf_cold. That is above the hold loop's crossover at every corner,
but below booster_p's own at ff_hot and fs_hot.

booster_n's 8/3 mirror had its pole at 164 MHz. A 4/1.5 mirror has the same W/L, so the same gm
and noise, and puts the pole near 640 MHz. Its 8 um MIM load was there to keep the boosters below
the hold loop, and it now is the smallest square (2 um), since a 4 um one cost 12 MHz at ss_cold.
Every width keeps the finger it had (7.5 um tail, 8 um input and mirror fingers), so each tail
stays a copy of its one-finger reference, now 1:7 for booster_p.

| attempt | booster_p tail, input, mirror | booster_n mirror, load |
|---|---|---|
| before | 45/1 (0.225 mA), 32/1.5, 384/2 | 8/3, 8 um square |
| 1 | 52.5/1 (0.26 mA), 96/1, 144/1 | 4/1.5, 2 um square |
| 2 | 52.5/1 (0.26 mA), 96/0.75, 144/1 | 4/1.5, 2 um square |

The first attempt crossed over at 133.2 to 183.0 MHz for booster_p and left the hold loop's
crossover and margin as in the second (`booster_ac`, `hold_ac`, schematic). Its 1 um inputs gave
less gm for the same gain, because the mirror's gds dominates, so the second takes 0.75 um:
9 to 15 MHz more at every corner, for at most 2.4 of booster gain (`ota_ac`, schematic). The hold loop's
margin rose by 1.2 to 2.6 degrees to 77.1 to 83.3 degrees, and each booster's own margin is 57.7
degrees or more.

| corner | dc_gain | at +-FS | booster gain | at +-FS |
|---|---|---|---|---|
| tt | 90.32 dB | 88.82 dB | 59.0 | 58.6 |
| ss_cold | 89.94 dB | 88.91 dB | 55.5 | 54.4 |
| sf_cold | 89.89 dB | 88.69 dB | 47.5 | 45.2 |
| ff_hot | 87.65 dB | 85.54 dB | 52.1 | 51.3 |
| fs_hot | 85.49 dB | 80.14 dB | 44.9 | 42.6 |

The gains above are from `signoff run signoff/fantail_ota.toml` on the extracted core of the
second attempt (SIGNOFF PASS). Before it, the schematic read 85.75 dB and booster_p's gain 46.0 at
fs_hot, and the extracted core 39.95 for the booster gain at +-FS there (CI run of 12dd44c).

booster_p still crosses over below the hold loop at ss_cold (142 against 191 MHz) and sf_cold
(155 against 183 MHz), and booster_n is 11 MHz short at ss_cold. The cold corners are the hard
ones because the hold loop is fastest there while the constant-gm bias gives the boosters about
a quarter less current. Closing the gap would take at least a third more booster_p current, or a
cascode whose source follows its gate more closely, and neither fits within the power row and
the five-transistor cell.

`sample` at tt reads 6.46 mW (schematic) against 6.32 mW before, so the row's 6.5 mW holds with
0.04 mW to spare, and SFDR reads 88.97 dB (88.84 dB before). `step` at ss_cold (schematic) reads
17.95 ns for the 1.2 V step, 12.04 ns for the hold from reset, 14.09 ns for overload recovery and
0.50 mV of booster shift, so the architecture's 12 ns is missed there. The deck was run with its
`cs` at 2.25 pF, because its 3 pF moves the outputs by 1.6 V against Cs of 2 pF, and 2 pF by
1.07 V. Most of the 17.95 ns is slewing. The differential output moves at about 155 mV/ns for
the first 10 ns and is 57 mV from its end value at 11 ns, and from there it reaches the band in 7
ns, the last millivolt with a time constant near 2.3 ns while the NMOS fold node recovers by 2
mV. `step` at tt did not finish within the bench's 20 minutes on this machine, for either
attempt.

## Track outputs held by a smaller integrator gain
The clean-clone CI run of 58413e8 read no figure from `hold_ac` and `noise` at two corners: in
track, every integrator gain then tried (1e3, 300, 100, 3e3) left ngspice's operating point with
the outputs near 0.1 V and `cmfb` 0.2 to 0.3 V above `vbp`, reached only by its transient fallback.
Run alone on that deck at tt with the track phase's 100 MOhm path, a gain of 30 converged by gmin
stepping with the outputs at `vcm` (0.9530 V) and `cmfb` at 0.6766 V, and a gain of 1e4 failed like
the others. The benches now also try 30 and 10 after the usual gains, so no corner that converged
before reads a different figure, and `hold_ac` and `noise` at tt read 79.6 degrees and 174.2 uV
(extracted core, run on the working tree of 59fac3e).

## CI past its 30 minutes
With the true step, the 31/64 fs records, `cm_hold` and `make sample` ahead of the tests, the
clean-clone CI run of 58413e8 took 43 min 12 s. `make sample` alone held the machine for about
7 minutes with two of eight cores busy, and `step` at tt, run beside seven others, had already
passed its 20-minute time-out once at a 50 ps largest step. `step` now takes a 100 ps step (A
largest step of 100 ps in step) and 30 minutes, and `.ci/run` starts the tests once `make sample`
has built everything. The run of 4006859 took 32 min 21 s, with 210 minutes of user time on 8
cores, so the simulations alone fill 26 minutes. A 400 ps step in `sample` took its time at tt
from 389 to 336 s but moved SFDR from 99.82 to 99.11 dB (wide input gate, extracted core), so it
was not kept. The remaining cuts are `make sample` running only its own tone and the two sign-off
configurations running side by side; the miss stays in `signoff/pending`.
