Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan followed. Each finding below has a failing case that was worked by hand, a fix that is folded into the design, and the test or run that covers it. The first case of the second review was also shown in simulation before its fix. Rows marked *pending* name the part that is not built yet; they stand in ``signoff/pending`` too.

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
     - ``sample`` at ss_cold. The on-resistance sweep of the sampler at ss_cold is a make target still to come (pending).
   * - 3
     - booster_p cannot keep its NMOS input saturated at sf, -40 C, where its output must sit below its input by less than Vtn.
     - blocks dc_gain, booster_range
     - PMOS cascodes are lvt in their own n-well, booster_p inputs are nfet_01v8 with bulk at vss, lvt mirror; the corner sf_cold replaces sf_hot. The inputs are 0.5 um long, not minimum length, for the booster's gain and phase margin (see the design notes).
     - ``ota_ac`` and ``step`` at sf_cold; ``ota_ac`` prints each booster output's margin to its range.
   * - 4
     - With a unit replica cascode, vref_n sits 85 mV short of Vdsat + 50 mV at every corner.
     - costs dc_gain margin
     - The replica cascodes are wider than the mirror's W/L (lvt at four times for the PMOS, standard nfet at 1.75 times for the NMOS), so the sinks and sources keep Vdsat plus 50 to 80 mV.
     - ``ota_ac`` prints the sinks' and sources' VDS - Vdsat at every corner; 3 sigma of the shift from ``offset`` samples is still to come (pending).
   * - 5
     - Operating-point benches that tie ``cmfb`` and the summing nodes to fixed voltages leave both loops open, and the outputs rail.
     - blocks four rows' measurement
     - Paths from each output to ``cmfb`` in series with vcm - vbp and across each Cs in series with its held voltage. They are 100 Mohm in ``hold_ac`` and ``noise``, because leakage through 1 Tohm moves the outputs by more than 10 mV.
     - ``ota_ac``, ``booster_ac``, ``hold_ac`` and ``noise`` print the output error and read no figure beyond 10 mV; ``ota_ac`` and ``hold_ac`` repeat the figure with paths ten times larger.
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
     - Every whole-circuit bench releases ``rst_n`` and checks held samples. The whole-circuit power-up run is a make target still to come (pending).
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
     - The flow must keep the generator's cells (don't-touch) and the whole-circuit benches must simulate the routed netlist. ``sample`` writes no record if p1e leads p1 by less than 0.3 ns or p1 and p2 overlap.
     - The phase check in ``sample`` now; the routed netlist waits for the flow (pending).
   * - 4
     - ``rst_n`` released before the bias has started leaves wrong presets on the CMFB capacitors, and a ``ready`` that rises eight periods after ``init`` would flag unbiased samples.
     - wrong samples after power-up
     - ``rst_n`` must stay low until 5 us after VDD settles; ``ready`` is to rise after eight full periods, before the first valid hold, and fall with ``rst_n``.
     - The rule is in the README; the sequencer and its bench are pending.
