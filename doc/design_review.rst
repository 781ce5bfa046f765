Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan followed. The landed first cut was then reviewed at every corner, and the plan's revised budgets once more. Each finding below has a failing case that was worked by hand, a fix that is folded into the design, and the test or run that covers it. The first case of the second review was also shown in simulation before its fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - 1.2 Vpp differential swings each output from 0.6 to 1.2 V, so at 1.71 V and 85 C the PMOS stack has 0.51 V and cascodes at 0.27 V of overdrive enter triode at the positive peaks.
     - blocks sfdr, booster_range
     - PMOS source and cascode at 0.1 to 0.15 V of overdrive.
     - ``sample`` and ``step`` at sf_cold and fs_hot; ``ota_ac`` prints the least VDS - Vdsat of the output stack.
   * - 2
     - Standard-Vt transmission gates have a dead band near 0.9 V at ss, 1.71 V, -40 C.
     - blocks sfdr and function at ss_cold
     - Every signal switch is lvt.
     - ``sample`` at ss_cold; the on-resistance sweep of the sampler at ss_cold in ``make sweeps`` (``doc/sweeps.md``).
   * - 3
     - booster_p cannot keep its NMOS input saturated at sf, -40 C, where its output must sit below its input by less than Vtn.
     - blocks dc_gain, booster_range
     - PMOS cascodes are lvt in their own n-well, booster_p inputs are nfet_01v8 with bulk at vss, lvt mirror; the corner sf_cold replaces sf_hot. The inputs are 0.5 um long, not minimum length, for the booster's gain and phase margin (see the design notes).
     - ``ota_ac`` and ``step`` at sf_cold; ``ota_ac`` prints each booster output's margin to its range.
   * - 4
     - With a unit replica cascode, vref_n sits 85 mV short of Vdsat + 50 mV at every corner.
     - costs dc_gain margin
     - The replica cascodes are wider than the mirror's W/L (lvt at four times for the PMOS, standard nfet at 1.75 times for the NMOS), so the sinks and sources keep Vdsat plus 50 to 80 mV.
     - ``ota_ac`` prints the least VDS - Vdsat of the OTA's devices at every corner; ``make sweeps`` reads 3 sigma of the boosters' reference shift over the 30 ``offset`` samples (``doc/sweeps.md``).
   * - 5
     - Operating-point benches that tie ``cmfb`` and the summing nodes to fixed voltages leave both loops open, and the outputs rail.
     - blocks four rows' measurement
     - Paths from each output to ``cmfb`` in series with vcm - vbp and across each Cs in series with its held voltage. They are 100 Mohm in ``hold_ac`` and ``noise``, because leakage through 1 Tohm moves the outputs by more than 10 mV.
     - ``ota_ac``, ``booster_ac``, ``hold_ac`` and ``noise`` print the output error and read no figure beyond 1 mV, and repeat the figure with paths ten times larger. The output common mode is now held by a bench-only integrator (row 13).
   * - 6
     - The output short resets both outputs each track phase, so the step bench never makes the 1.2 V step.
     - costs settling margin
     - A separate short phase p1r.
     - ``step`` holds from reset to +FS and from -FS to +FS with p1r low through the track before it, and prints the worse.
   * - 7
     - booster_p with 40 uA has a unity-gain frequency under beta*fu and leaves a slow settling tail.
     - costs settling at ss_cold
     - 0.15 to 0.2 mA per booster_p; cascode drains counted in the load.
     - ``booster_ac`` prints each booster's unity-gain frequency; ``step`` at ss_cold.
   * - 8
     - At a 1 us ramp ``cmfb`` follows VDD through the sources' gates and the outputs rail for about 45 periods.
     - costs margin
     - Preset switches on ``init`` hold ``cmfb`` at vbp and each Cc at vcm - vbp; ``cmfb`` drives only part of the sources.
     - Every whole-circuit bench releases ``rst_n`` and checks held samples; the whole-circuit power-up run of ``make sweeps`` (``doc/sweeps.md``).
   * - 9
     - The constant-gm core gives 1.76 times the current but 1.14 times the gm at ff_hot with res low, and the gain falls about 10 dB.
     - blocks dc_gain
     - 96 dB at tt; booster devices and sinks at L of 1 um or more.
     - ``ota_ac`` at ff_hot.
   * - 10
     - With the plan's overdrives the noise factor is about 5.4 and the total reaches 202 to 210 uV before booster noise.
     - blocks noise
     - Input pair pfet_01v8_lvt at gm/Id near 12, Cs of 2 pF, sinks and sources at large Vov.
     - ``noise`` at every process corner at 85 C, printing the sampled and hold parts.
   * - 11
     - Power-up and warm-up in every whole-circuit run put CI at about 220 CPU-minutes.
     - blocks the 30-minute CI
     - Whole-circuit benches start from an operating point with ``rst_n`` low and record after eight periods; power-up only in ``startup``.
     - ``.ci/run`` prints the analysis time that ngspice reports for each bench run, at every corner and sample.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - In track the next stage's switch is open, so the common-mode loop sees 0.4 pF instead of 1.7 pF a side while its feedback only falls from 0.6 to 0.5. Its crossover rises about 3.5 times, and a margin read only in hold hides it.
     - blocks cm_phase_margin
     - Whole-circuit benches put the 1 pF behind a switch that opens at the end of hold. ``hold_ac`` confirmed the case at tt (43.0 degrees in track, 212 MHz), and 0.2 pF from ``cmfb`` to ``vdd`` raised the track margin to 57.0 degrees.
     - ``hold_ac`` prints ``cm_pm_deg`` as the worse of loaded hold and unloaded track.
   * - 2
     - A 2.2 mV tail of 50 ns is still 0.91 mV at the end of a 44 ns hold, so a band centred there reports settling in 20 ns while the true error at 20 ns is 1.47 mV.
     - hides a settling miss
     - ``step`` keeps clk low for 550 ns after each measured edge and centres the band on the value at the end of that hold.
     - ``step``, and the test of the settling code on that tail.
   * - 3
     - The routed phase generator is never simulated, so a lost delay cell could open p1 before p1e or overlap p1 and p2 while every row passes.
     - blocks sfdr once routed
     - The flow keeps the generator's cells and the nets between them (don't-touch), and the whole-circuit benches simulate the routed netlist with its extracted wire capacitance. ``rtl/gen_spice.py --routed`` fails if a cell instantiated in the RTL is missing or changed.
     - ``flow`` (rows ``setup_slack``, ``hold_slack``, ``route_violations``); ``sample``, ``step`` and ``offset`` write no figure at any corner unless p1e leads p1 by at least 0.3 ns and p1 and p2 don't overlap; the Icarus bench ``logic`` checks the order of the phases.
   * - 4
     - ``rst_n`` released before the bias has started leaves wrong presets on the CMFB capacitors, and a ``ready`` that rises eight periods after ``init`` would flag unbiased samples.
     - wrong samples after power-up
     - ``rst_n`` must stay low until 5 us after VDD settles. ``ready`` rises on the rising edge of ``clk`` that ends the eighth full hold after the release, before the first valid hold, and falls with ``rst_n``.
     - The rule is in the README and the datasheet. ``logic`` (rows ``logic_checks`` and ``logic_reset``) checks ``ready`` over 401 random releases and fails on any unknown output after reset, and the planted fault ``ready_one_period_early`` fails it. ``sample`` asserts that ``ready`` is high before its first recorded hold, and ``startup`` covers the 5 us.

Review of the first cut
-----------------------

The landed first cut was run bench by bench at every corner, all on the schematic, and its
figures were checked against the plan. Each finding has its failing case from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - booster_p has no input VDS at sf_cold. ``ota_ac`` read 85.8 dB at tt, 80.1 at ss_cold and 68.3 at sf_cold, with booster_p's own gain 24 at tt and 1.8 at sf_cold, where the lvt PMOS cascode needs Vsg 0.80 V against about 0.88 V of input Vgs.
     - blocks dc_gain, booster_range
     - booster_p's inputs are nfet_01v8 of 32/1.5 with a 384/2 lvt mirror. The PMOS cascodes are 1024/0.5 lvt at a low current density, in a well held three quarters of an lvt diode's Vsg below their source (0.57 V at sf_cold), which brings their Vsg near 0.55 V there. Each booster's own gain is then at least 40 at every corner and at +-FS.
     - ``ota_ac`` prints each booster's own gain (``boost_gain``, ``boost_gain_fs``) and the least VDS - Vdsat of the OTA's devices at +-FS, at every corner; rows ``dc_gain`` and ``booster_range``.
   * - 13
     - The operating-point benches read nothing at four corners: the SC CMFB's static error put the outputs 17 to 36 mV from 0.9 V and the 10 mV abort stopped ``ota_ac``, ``hold_ac``, ``booster_ac`` and ``noise``.
     - blocks four rows' measurement
     - A bench-only integrator (``bench/cm_hold.inc``) holds the output common mode through 100 Mohm into ``cmfb``. Each bench asserts 1 mV, prints ``cmfb - vbp``, and repeats its figure with the DC paths ten times larger.
     - Every operating-point row reads a figure at every corner in CI.
   * - 14
     - The CMFB preset clamped the outputs into the 100 kOhm ``vcm`` divider, which sat at 0.23 V at ss_cold and 1.53 V at ff_hot; the held common mode needed 15 to 20 periods after release.
     - blocks ``ready`` after eight periods
     - The clamps are gone. While ``init`` is high a small amplifier senses the outputs and ``vcm`` on its gates and drives ``cmfb``; it draws no current in normal operation, and ``vcm`` stays at half the supply in reset.
     - ``sample`` prints ``cm_settle_mv``, row ``cm_settle`` (within 1 mV at every corner); the power-up run of ``make sweeps``.
   * - 15
     - At fs_hot and -FS around the real held common mode the NMOS cascode had 0.12 V of VDS against 0.18 V of Vdsat, and the gain at +-FS fell to 65.7 dB.
     - costs sfdr and dc_gain margin
     - Sinks of 224/1.5 at about 0.2 V of Vdsat at tt (0.25 V at fs_hot), ``vref_n`` and ``vref_p`` retrimmed in their replicas, and ``vcm`` at 9/17 of the supply (0.53 VDD).
     - ``ota_ac`` prints ``stack_margin_v`` at -FS with the common mode 40 mV low and at +FS with it 40 mV high, at every corner, and ``gain_fs_db``.
   * - 16
     - ``noise`` at tt, 85 C read 308 uV in hold, with each fold node over 1 pF and 74 uV from the bench's own next-stage switches.
     - blocks noise
     - The hold network is scaled by 1.5 (row 21), booster_n's mirror is 8/3 for less noise on the fold nodes, and the flip gates are 80/240. The fold nodes carry about 0.6 pF and the PMOS cascode sources about 1.0 pF (device estimate), over their 0.6 pF budget. The bench now reads the noise on the next stage's capacitor with that stage's switch as a noiseless resistor of its on-resistance.
     - ``noise`` prints the sampled part and the hold part by block at every corner; row ``noise``.
   * - 17
     - The input gate's NMOS dropped out at ss_cold (20, 91 and 41 Ohm at 0.6, 0.9 and 1.2 V) and ``sample`` read 70.5 dB there, set by HD3.
     - costs sfdr margin
     - The gate is 360/0.15 lvt NMOS with 270/0.35 lvt PMOS, and the top-plate switches are 22.5 um, whose channel charge had split with the signal-dependent gate resistance. No plain transmission gate stays flat to +-20 % at ss_cold (best spread found 0.54 to 1.40 of the mean), so the gate is sized for SFDR and its spread is reported.
     - ``sampler_ron`` and SFDR over input frequency at tt and ss_cold in ``make sweeps`` (``doc/sweeps.md``); ``sample`` at every corner.
   * - 18
     - Over 30 ``offset`` samples the held common mode spread from 0.81 to 1.01 V, because 2 um reference fingers were mirrored 1:35 and 1:67.
     - costs swing at 1.71 V
     - References of 1:4 for the tail, sinks and sources, in fingers as wide as the mirrored devices'; the sinks' reference current is copied from the tail and source references rather than from the core's PMOS mirror.
     - ``offset`` prints ``cm_mv`` for each sample; row ``cm_mismatch`` (3 sigma within 40 mV).
   * - 19
     - ``startup`` loaded the bias with stand-ins of an older OTA held by ideal sources, and the benches' next stage reset to 0.9 V rather than ``vcm``.
     - benches off the design
     - ``startup`` runs the bias with the real OTA, sampler and CMFB in reset and reads the OTA's own supply current; the next stage resets to a copy of ``vcm``.
     - ``startup``, ``sample``, ``step``, ``offset``.

Review of the revised budgets
-----------------------------

The revised plan was checked by hand where the fixes of rows 12 to 19 meet. Nothing was simulated
in that review; the tests below were run since.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - Sinks at the pair's gm need 0.36 V of overdrive, which leaves the NMOS cascode 0.135 V of VDS at -FS against the 0.23 V it needs at fs_hot.
     - blocks the stack margin and dc_gain at fs_hot
     - Sinks at about 0.2 V of Vdsat at tt and 0.25 V at fs_hot, 1.5 um long for their gds near the knee, with ``vref_n`` from its replica. Their noise is taken back by the scale of row 21, and they still carry the largest share of the hold noise.
     - ``ota_ac`` prints the stack margin at every corner; ``noise`` prints the sinks' share.
   * - 21
     - With the plan's levers alone the hold noise stays at 188 to 210 uV and the total reaches 203 to 223 uV.
     - blocks noise
     - The hold network is scaled by 1.5 (Cs 3 pF, Cc and Cr 225 fF, switches, OTA and booster currents). The OTA's tail is 0.9 mA with a 540/0.5 lvt input pair.
     - ``noise`` prints the sampled part and each block's share at every corner.
   * - 22
     - A stack with 50 mV of margin around ``vcm`` keeps 10 mV at a corner that uses the 40 mV common-mode budget.
     - hides the failure ``ota_ac`` is meant to catch
     - ``ota_ac`` judges the stack at -FS with the common mode at ``vcm - 40 mV`` and at +FS with it at ``vcm + 40 mV``.
     - ``ota_ac`` at every corner.
   * - 23
     - Even 1:8 mirrors leave the held common mode at 54 to 74 mV at 3 sigma, since the SC CMFB has no gain of its own.
     - blocks the common-mode budget
     - References of 1:4 (row 18). The part of the PMOS sources that ``cmfb`` drives is a fifth of them, with 1.08 pF of gate at tt, and Cc and Cr are 0.54 pF each so that 2 Cc covers it.
     - ``offset`` prints ``cm_mv``; row ``cm_mismatch``.
   * - 24
     - A five-transistor booster's gain is at most its input's gm/gds, about 14 to 29 with minimum-length inputs.
     - blocks dc_gain at every corner
     - booster_p's inputs are 32/1.5 nfet_01v8 with a 384/2 lvt mirror. booster_n keeps 60/0.75 pfet_01v8 inputs with their well on its tail, for the tail's headroom at ss_cold, and takes its gain from an 8/3 mirror.
     - ``ota_ac`` prints each booster's own gain at every corner.

Review of the drawn design
--------------------------

With every row met at every corner on the drawn core, the margins behind the rows were read as
at a design review. Rows 25 to 34 and 36 are below. Row 35 (the leaves that are still schematic)
belongs to the drawing of the rest of the track-and-hold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - On a fresh clone ``make sample`` stops with no ``build/fantail_ota_schematic.spice``, ``make crossings`` overwrites its document with 35 unmeasured rows and exits 0, ``make logic`` exits 0 with failures, and without ``PDK_ROOT`` xschem writes 13 missing devices that later builds take as up to date.
     - blocks every new user
     - ``sample``, ``crossings`` and ``sweeps`` depend on the layout, extraction and OTA schematic they simulate. ``.DELETE_ON_ERROR``, an error without ``PDK_ROOT``, the xschem recipe fails on a missing symbol, a sweep with an unmeasured figure exits 1 and leaves its document alone, and ``make logic`` exits 1 on a failure or an unknown output.
     - ``.ci/run`` runs ``make sample`` on its clean checkout first and fails unless it printed ``sfdr_db``.
   * - 26
     - ``step`` skipped p1r for the last track, so its 16.8 ns at tt was recovery from an open-loop rail (-1.28 V, both cascodes in triode), not a 1.2 V step.
     - the row read another quantity
     - ``step`` now holds -FS, shorts nothing, and moves the held output by 1.2 V with a charge step on the summing nodes while the loop stays closed. It asserts from ``show`` that every signal-path device is saturated before the step. Overload recovery and the hold from reset are printed beside it.
     - rows ``settling``, ``settling_typical``, ``overload_recovery`` at every corner; tests of the post on saturated and triode operating points.
   * - 27
     - The noise row's sampled part read 40 uV where 2kT/Cs at 85 C is 57 uV, because the sources are noiseless and the kit's switches give 0.73 to 0.82 of 4kT/R.
     - the row computed less than it names
     - The sampled part is kT/C of the sampling network from its capacitors, the amplifier's noise in track is added, and both parts are printed apart. The total is labelled an estimate.
     - row ``noise`` at every process corner; tests of the noise post.
   * - 28
     - A 31/64 fs tone read 64.2 dB at ss_cold, from the input gate's tracking into 3 pF.
     - fails in the upper half of the band at one corner
     - Cs cut from 3 to 2 pF a side, Cc and Cr from 0.54 to 0.36 pF, and the input gate widened from 360/270 to 900/420 um with its drivers, which balances HD3 at ss_cold against sf_cold. The noise estimate stays under 200 uV at every process corner.
     - row ``sfdr_nyquist`` at every corner.
   * - 29
     - p1r opened with p1, so the OTA slewed open loop through the non-overlap gap and a hold started at -0.28 V for a +0.6 V target, with the sinks out of saturation.
     - every hold starts further from its target
     - p1r is taken from the p2 side of the phase generator and opens when p2 closes.
     - ``step`` (the hold from reset), ``sample``, ``logic``.
   * - 30
     - booster_p crossed at 82 to 90 MHz and booster_n at 105 to 135 MHz, below the hold loop's 121 to 167 MHz, with a pole of booster_p's mirror near 37 MHz.
     - sets settling
     - booster_p's mirror from 384/2 to 144/1 lvt, its inputs from 32/1.5 to 96/0.75 and its tail one finger wider; booster_n's mirror from 8/3 to 4/1.5 and its load capacitor to the smallest square. Both now cross above the hold loop at tt, ff_hot and fs_hot; at ss_cold and sf_cold booster_p stays below it, which ``signoff/pending`` records.
     - ``booster_ac``, ``hold_ac``, row ``settling``.
   * - 31
     - 4 mV between ``vbp`` and the sources at fs_hot moved the held common mode 140 mV and ``cm_settle`` to 5.9 mV. The CMFB controlled 18 % of the source current and booster tails ran 15 % off their references.
     - a few millivolts of offset break a row
     - Every mirror and its reference in the same finger width and length, the CMFB on two thirds of each PMOS source (384/1 against 192/1 fixed) in place of the fifth of row 23, and the ``vcm`` divider in 10 um units so that ``vcm`` settles within the record.
     - rows ``cm_offset`` and ``cm_offset_settle``, a short hold bench with +5 and -5 mV between each reference and its mirror, at every corner.
   * - 32
     - The merged extraction took junction areas from the kit's formula, 10.6 % below the drawn area on the outputs, and the finger netlist counted the p side twice.
     - small, but not what was drawn
     - ``layout/extract.tcl`` flattens the core before extracting, and ``layout/merge_fingers.py`` sums each merged device's AD, AS, PD and PS from its fingers.
     - ``make extract``; tests of the merge; ``signoff run signoff/fantail_ota.toml``.
   * - 33
     - The PMOS cascode well sat 0.26 to 0.57 V below the cascode sources on an undecoupled 37 kOhm divider.
     - a risk the models do not show
     - A MIM capacitor on ``vwell``, with the forward bias and the parasitic PNP's current estimated at each corner in the design notes.
     - operating points at every corner.
   * - 34
     - ``sample.txt`` cut by its last 100 ns still passed at 86.13 dB, with a hold taken before ``ready`` rose.
     - silent wrong result
     - ``sample`` saves ``ready`` and its post refuses a record with any instant at which it is low.
     - tests of the post on cut records.
   * - 36
     - Booster input pairs and mirrors ended without dummies, booster_n's mirror sat side by side, and the booster_p copies were translated (gp to net2 60.4 against 57.0 fF).
     - small (booster_range at most 0.74 mV)
     - Dummies at the array ends, booster_n's mirror common-centroid in two fingers a device, each booster's second copy drawn as the mirror image of the first, and the two booster outputs on shared or symmetric tracks beside their mirror tracks.
     - LVS in ``signoff run signoff/fantail_ota.toml``; ``step`` prints ``boost_shift_mv``.
