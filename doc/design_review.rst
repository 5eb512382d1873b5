Design review
=============

The architecture was reviewed before any circuit was designed. Each finding below was shown with a failing case, and the
architecture was changed to answer it. No limit of the specification was eased. The last column names the test or run that
covers the finding in this repository, and says so plainly where that test or run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each output carries B gm1 vid, so the differential Gm is 2 B gm1. The first p2 crossover was twice the
       figure that the margin and settling budgets used.
     - major
     - Gm = 2 B gm1 throughout, with tau, crossover and noise bandwidth derived again.
     - ``stability`` bench (every corner) and the tau that the ``noise`` bench measures from its own loop.
   * - R2
     - Margin judged only in p2 at idle. The hold phase p1 has a feedback factor of about 0.86 and a lighter load,
       and the boost raises Gm faster than the mirror poles.
     - major
     - Every loop, differential and common mode, judged in four cases (p1 and p2, idle and full boost). CL1 of
       0.7 pF per output holds the hold-phase margin.
     - ``stability`` bench, which prints each of the four cases and the worst of them. With CL1 at 1.0 pF the first
       integrator missed 55 degrees in the hold case with the boost held (49.3 degrees at ff_hot). The boost is now
       held off during p1, where OTA1 settles only the Cs2 kick, and the row is met on the extracted core (55.9
       degrees at ff_hot). The attempts are in ``runs/attempts.rst``.
   * - R3
     - With B = 2 the load node of OTA1 carried four or five gate units of 27 um2 and its pole sat near the
       crossover. The offset, mirror pole and settling could not close together.
     - major
     - B = 1, OTA1 sized for its offset share first, CL1 for margin, a tail of about 25 nA for tau near 3 us,
       dc gain of 60 dB or more.
     - ``make ota1-mismatch`` (30 draws of OTA1 offset and idle current, results kept in ``runs/``) and the
       ``bitstream_mean_mismatch`` row. The recorded run on the extracted core gives 3 sigma of 5.99 mV, which
       misses the 4.8 mV share.
   * - R4
     - The dead-band edge spread about as wide as the edge itself, so some draws would idle with the boost on and
       exceed the power limit, unseen by the nominal power row.
     - major
     - Sensing pairs and subtraction mirror sized for an edge spread of 3 mV or less at a 10 mV edge, and an
       active pull-off on the boost mirror.
     - Idle tail current in ``make ota1-mismatch``, and ``power_uw`` printed by the ``modulator`` bench in both
       mismatch draws.
   * - R5
     - Mirror mismatch gives a common-mode error current that grows with the boost. A fixed trim cannot absorb it.
     - major
     - The CMFB steers a fixed fraction of each NMOS sink, so its range follows the tail.
     - Output common mode at the end of every phase in the ``modulator`` bench (``common_mode.csv`` in each run
       folder, worst case printed), the ``startup`` row and the mismatch draws. See R21 for the OTA1 mismatch run.
   * - R6
     - The power budget left out the adaptive stage, the second boost of each cycle and a long non-overlap chain.
     - major
     - 2 ns of non-overlap and 1 ns of bottom-plate delay from one short chain, and a power table with the core,
       sensing tails and boost charge apart.
     - ``power`` row at tt for all three inputs, with the supply current of each block printed by the
       ``modulator`` bench.
   * - R7
     - .noise referred through the frozen p2 network weights OTA noise by about 3.3, and the sampled wideband
       noise was in no term.
     - major
     - .noise referred to the OTA input at weight one, plus the folded term vn^2 NBW / OSR with NBW = 1/(4 tau).
     - ``noise`` bench, and ``tests/test_noise_terms.py`` for the arithmetic of each term.
   * - R8
     - Model and transistor loops started from different states, so their windows could differ by more than 0.02.
     - major
     - The agreement bench starts the model at cycle 32 from the transistor run's x1 and x2.
     - ``model_agreement`` row (``agreement`` bench) at every corner and input. Each run characterises the blocks
       at its corner, runs the modulator deck and starts the model at cycle 32 from the run's x1 and x2, without
       noise, over the same 256 cycles. ``tests/test_agreement.py`` checks that the ideal model follows the ideal
       loop bit for bit from given states.
   * - R9
     - Long delay chains made a 288-cycle run take 8 to 18 CPU minutes.
     - major
     - The short chain of R6. The CPU time of a 32-cycle ff_hot run is recorded with nine times its value.
     - ``make runtime`` and the run-time table of the README.
   * - R10
     - The whole sign-off run could not finish in 30 minutes on 8 cores.
     - major
     - The 4-minute budget of R9, and a table of measured run times.
     - Wall time of ``signoff run`` in the README's run-time table.
   * - R11
     - The decimator flagged partly filled windows as valid after reset.
     - minor
     - valid stays low for the first two word slots.
     - ``decimator_reset`` row: the Icarus reset test resets at the start and mid-run, fails on any unknown bit of
       data and valid, and checks that valid stays low for 64 clk cycles after each reset. The ``decimator_bench``
       row compares the first valid word and every later one with a numpy sinc3 of the same bits.
   * - R12
     - Frozen-phase benches had no dc operating point, and ngspice fell back to a transient one without saying so.
     - minor
     - A 1 GH inductor gives the summing nodes and the CMFB control nodes a dc path for the operating point only.
     - ``stability`` and ``noise`` benches, whose runs carry no transient-op note from signoff.
   * - R13
     - A plain 256-cycle mean resolves the offset only to about 5 mV.
     - minor
     - offset = FS (mean + 2 (x1(end) - x1(start)) / 256 - input).
     - ``tests/test_modulator_figures.py``, on ideal-loop bitstreams with a known offset of either sign.
   * - R14
     - A symmetric start at zero input can sit at the metastable point in a noiseless simulation.
     - minor
     - The ``modulator`` bench sets the comparator's SR latch with .ic.
     - ``input_fs = 0`` runs of the ``modulator`` bench.
   * - R15
     - lvt switches on the summing nodes leak into an offset at ff and 70 C.
     - minor
     - Standard nfet_01v8 on the summing-node switches.
     - ``bitstream_mean`` row at ff_hot.

Review of the first circuit
---------------------------

The first circuit was read on transistors from a clean clone: the leaf netlists, the benches and the waveforms of every
modulator run of one sign-off run. Each finding below carries its failing case from those runs. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - At the default ngspice tolerance every modulator run had decisions more than 5 mV against the sign of x2
       (3 to 21 a run), from a latch that changed state within one long time step. The integrator states grew two to
       four times beyond the ideal loop's while the bitstream mean still looked right.
     - major
     - The StrongARM latch regenerates with a time constant of 1.2 to 2.2 ns (latch devices at L 2), its tail at L
       0.5 integrates the input before the latch regenerates, and its buffers switch low so that set and reset
       never rise together, so every decision spans several simulator time steps. The testbench adds time points
       at the clock corners and damps the trapezoidal ringing of the logic nodes with xmu 0.4. Each run finds its
       own threshold on x2 and counts the decisions more than 5 mV on its wrong side. Every run at every corner
       and in both draws has none.
     - ``decisions`` and ``decisions_mismatch`` rows of ``signoff/honedslew.toml`` (every corner and both draws), and
       the tests of the threshold and count in ``tests/test_modulator_figures.py``.
   * - R17
     - The comparator drew 7 to 20 nA at ss_cold, ff_hot and in one mismatch draw against 0.9 nA at tt, which put that
       draw at 0.518 uW.
     - major
     - The reset devices at L 1 hold every latch node at the rail through p2 at ff_hot, and the tail node is held at
       vdd in reset, so no node floats between the rails. The comparator draws 1.7 to 2.6 nA at every corner and
       in both draws. Draw 2 at input 0 still takes 0.51 uW, which is listed in ``signoff/pending``.
     - Per-block currents and ``power_uw`` printed by the ``modulator`` bench in every run and draw.
   * - R18
     - The 4-minute budget of a long run was measured at ff_hot only. Runs at ss_cold and in the draws passed six CPU
       minutes, and CI took 116 CPU minutes.
     - major
     - The modulator testbench prints ngspice's own CPU time. Every 288-cycle run takes 212 to 274 CPU seconds
       (``runs/runtime.txt``), within the 5-minute line.
     - ``make runtime`` (``runs/runtime.txt``) and the run-time table of the README.
   * - R19
     - The stability bench broke the common-mode loop by placing the OTA and the CMFB apart, which a flat extracted
       core no longer allows.
     - major
     - The core is drawn as two cells, ``ota`` and ``cmfb``, which the level above joins through vctrl and vtrim.
       The bench breaks the loop between them, on the extracted cells as on the schematic.
     - ``cm_phase_margin_int1`` and ``cm_phase_margin_int2`` rows on the extracted cells at every corner.
   * - R20
     - A forced boost through a hierarchical node name could be lost in a flat extracted netlist, and the bench would
       read the idle margin as the boosted one.
     - major
     - The boost is forced into the boost diode node, labelled ``ya`` in the layout, ahead of the gate that holds the
       boost off in p1. Each OTA has its own supply source in the stability benches, which print its current in
       every case, and the post refuses a transfer-phase boost case whose supply did not rise to twice the idle one.
       The hold cases say in the bench that the circuit holds the boost off.
     - ``stability`` bench of both configurations, and ``tests/test_phase_margin.py`` for the refusal.
   * - R21
     - The OTA1 offset run left 23 of 30 draws more than 50 mV from vcm while the modulator draws did not.
     - major
     - A run of the same draws at cycle 40 showed the outputs still rising from ground at about 1.3 mV/us, so the
       bench had measured the start-up. It now runs 80 cycles and prints the drift over its window. All 30 draws end
       within 46.4 mV of vcm and none drifts, so the CMFB range was not widened.
     - ``make ota1-mismatch`` (``runs/ota1_mismatch.txt`` and ``runs/ota1_mismatch_40_cycles.csv``).
   * - R22
     - Every leaf sheet was written by a program as a grid of devices joined by labels.
     - minor
     - The sheets are drawn by topology, with the reason for each size beside its device and vector instances for
       repeated units. The scripts and their test are gone.
     - A one-time comparison of the netlists, device for device, in ``doc/design_notes.rst``, and the bench figures.
   * - R23
     - The planted circuit fault patched the OTA, which the benches now simulate from its extracted layout.
     - major
     - The circuit fault is planted in the bias block, which stays schematic: the ib1 copy given the ib2 copy's length,
       which halves OTA1's tail. The layout fault is a gate strap one finger short in the layout script, caught
       by LVS of the core's own configuration.
     - The faults check of ``signoff/honedslew.toml`` in CI.
   * - R24
     - A clean clone had no layout, so DRC, LVS and extraction could not run in CI.
     - major
     - The ``layout`` target writes the layout from its script and is a prerequisite of the sign-off target and of
       the layout fault's build.
     - CI on a clean clone.
