Recorded runs
=============

These files are written by make targets that run outside CI. Each is kept as the run left it, misses included.
Figures are from the schematic.

``ota1_mismatch.log``, ``ota1_mismatch.csv``, ``ota1_mismatch.txt``
  Written by ``make ota1-mismatch``: 30 fixed-seed mismatch draws of OTA1 at tt (``benches/ota1_mismatch.sp``),
  each with the OTA in unity differential feedback around vcm and its switched-capacitor CMFB clocked for 80 cycles
  from a supply ramp, measured over cycles 74 to 80. The CSV has one row a draw and the text file the summary from
  ``python/honedslew/mismatch.py``. Extracted core (ota and cmfb from their layout) of the final circuit, with the
  p1 sensing reset, the switched excess-mirror supply, 16 boost units and a quarter of each sink steered.

  - Offset: sigma 2.01 mV, so 3 sigma is 6.02 mV, which misses its 4.8 mV share of the offset budget.
    The largest draw is -6.27 mV, the only one past the share.
  - Idle supply current of OTA1: 110 to 129 nA in 21 draws and 140 to 165 nA in nine, whose boost therefore
    carries current in unity feedback. The dead-band edge was not moved.
  - Output common mode: every draw within 44.2 mV of vcm, with less than 2 uV of drift over the window. The CMFB
    is proportional, so a settled draw keeps an error in proportion to its mirror mismatch.

  The core before the margin work gave sigma 2.00 mV (3 sigma 5.99 mV, largest -4.64 mV), idle currents of 95 to
  112 nA and draw 19 at -52.9 mV. The schematic before the boost gate and the excess mirror change gave sigma
  1.82 mV (3 sigma 5.47 mV) and every draw within 46.4 mV of vcm.

``ota1_mismatch_40_cycles.csv``
  The same 30 draws measured over cycles 34 to 40, kept because it shows why the first version of this bench, which
  stopped after 20 cycles, left 23 draws more than 50 mV from vcm. The outputs start at ground, and the common mode
  rises at about 1.3 mV/us, the rate that a steered quarter of the sink gives into 1 pF. The nominal OTA reaches vcm
  after about 25 cycles and read -188 mV at cycle 20. At cycle 40 four draws were still drifting, draw 9 by 85 mV
  over six cycles at -207 mV. The bench had measured the start-up, not the CMFB range.

``runtime.txt``
  Written by ``make runtime``: every 288-cycle modulator run at tt, ss_cold and ff_hot and in both mismatch draws at
  tt, at the three inputs, with ngspice's own CPU time, its accepted and rejected time points and iterations, the
  power, the comparator current, the count of wrong decisions and the worst decision margin. Extracted core. Every
  run takes 212 to 274 CPU seconds and has no wrong decision. Draw 2 at input 0 takes 0.512 uW.

``crossings.log``
  Written by ``make crossings``: the modulator at input 0.5 at four crossings of the specification's ranges that
  the sign-off corners do not cover (``tools/crossings.toml``): ss at 0 C and 1.98 V with the passives high, ff at
  70 C and 1.62 V with the passives low, ss at 0 C and 1.62 V with the passives low, and ff at 70 C and 1.98 V with
  the passives high. The settling, stability and noise benches at the same crossings are signed off in
  ``signoff/crossings.toml``. Extracted core of the final circuit.

  - Every crossing has the exact bitstream mean (0.5), no wrong decision, and a start-up common-mode error of at
    most 30.7 mV.
  - Power reads 0.379 to 0.593 uW. It is not a row there, because the specification states power at 1.8 V and
    27 C only.

  On the core before the margin work the same crossings missed settling (1.11 and 1.92 mV) and the first
  integrator's margin (54.1 degrees), which the present circuit meets in ``signoff/crossings.toml``.

``converged.txt``
  Written by ``make converged``: the modulator testbench at tt for the three inputs, run once at the default
  tolerance through ``signoff sim`` and again by ngspice alone with reltol 1e-4, with the figures of both. Extracted
  core. Both settings give no wrong decision and offsets within 0.005 mV of each other. The default tolerance reads
  the start-up common-mode error 5 to 10 mV low (5.9, 4.9 and 0.5 mV against 14.1, 12.8 and 10.6 mV at tt), which
  still leaves the start-up row well inside 50 mV.

``attempts.rst``
  The recorded attempts on rows that are still unmet.

``fine_edges.txt``
  Written by ``make fine-edges``: the 288-cycle modulator run at tt and input 0, once from
  ``benches/modulator.sp`` and once from ``benches/modulator_fine_edges.sp``, which is the same deck with
  unconnected sources that put a time point every 0.2 ns through the first 10 ns of every rising and falling clock
  edge. Extracted core, with the clock generator's delayed phases from the sixth tap and the comparator's tail at
  L = 3. The two runs shared the 8-core machine with six to eight other ngspice runs, so both CPU times are about
  2.4 times those of ``runtime.txt``. The table was printed again with ``tools/fine_edges.sh --table`` from the
  same two runs, because the first print stopped at a figure that only one of them has.

  - The bitstream mean (0), the offset (0.014 and 0.015 mV) and the count of wrong decisions (none) do not move.
  - The negative excursions of both integrators shrink: x1 from -0.83 to -0.33 of full scale and x2 from -0.67 to
    -0.43, while the positive ends stay within 0.003. Part of the excess over the ideal loop in the normal run
    comes from the clock edges passed in one step.
  - The run takes 3.2 times the CPU time of the normal one (1877 against 588 s) and accepts 162,690 time points
    against 26,100.
  - edge_step_max_ps is 500. These steps sit in the first 0.5 ns of ten of the 577 edges (cycles 1 to 15), where
    ngspice dropped the first two repeated time points and the clock has not yet reached 0.2 V. From 0.5 ns on,
    the longest step inside any edge window is 107 ps, read from the run's ``modulator.dat``.
