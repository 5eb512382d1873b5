Recorded attempts on unmet rows
===============================

Each attempt names what was changed, the run that measured it and the figures it gave. Figures are from the
schematic.

phase_margin_int1
-----------------

The worst case is the p1 hold connection with the boost held at its maximum. Each attempt was run with
``signoff sim signoff/honedslew.toml stability --corner tt`` and ``... settling --corner tt``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - pm_int1_deg (tt)
     - settling error_mv (tt)
   * - 1
     - CL1 = 0.7 pF per output, as planned
     - 43.6
     - 0.73
   * - 2
     - CL1 = 1.0 pF
     - 51.2
     - 0.85
   * - 3
     - CL1 = 1.3 pF
     - 56.8
     - 1.69 (misses 1 mV)

Attempt 2 is kept. At the corners it gives 54.1 degrees at ss_cold and 49.3 degrees at ff_hot (``signoff run``).
Load alone cannot close both rows: the hold-phase margin is set by the poles of the mirror nodes, which carry the
large offset-sized devices, and the next attempt has to move those poles in the OTA itself.

The next attempts change the OTA itself. Each was run in a copy of the netlist with
``signoff sim`` (stability at tt, ss_cold and ff_hot, settling at tt) before it went into the sheet.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - pm_int1_deg (worst corner)
     - settling error_mv (tt)
   * - 4
     - The boost is held off during p1: an nfet_01v8 of W 0.42 and L 0.15 per side shorts the boost diode node
       (ya, yb) to vss while p1 is high. OTA1 then settles the Cs2 kick of the hold phase at its quiescent tail,
       which takes about 2 us of the 15.2 us phase.
     - 57.66 (ff_hot, p1 hold at idle), 58.34 at tt, 60.39 at ss_cold
     - 0.81

Attempt 4 meets the row on the schematic and is kept. The worst case is now the hold phase at the quiescent tail.
With the boost forced, the p1 hold cases run at the idle supply current (102 nA at tt), because the gate shunts
the forced current, and the p2 transfer cases, where the boost acts, give 64.6 degrees at tt and 61.9 at ff_hot.
