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

settling
--------

On the extracted core the settling row missed: 1.63 mV at tt and 1.26 mV at ss_cold (0.77 mV at ff_hot), against
0.81 mV on the schematic. Read node by node, the boost fires about 3.7 us into p2 instead of about 1.5 us, because
xas, the node that drives the excess mirror, starts at the rail and its sense tail (about 9 nA) must pull it down
through the mirror gates and about 25 fF of wiring. The later the boost, the less time the overshoot that follows it
has to decay. Each attempt was run on a copy of the extracted netlist with ``signoff sim`` (settling at tt, ss_cold
and ff_hot), before the chosen one went into the sheet and the layout script.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - error_mv (tt / ss_cold / ff_hot)
   * - 1
     - Pull-off on ya and yb at L 8 in place of L 15, about twice the current
     - 2.33 / 1.55 / 1.58
   * - 2
     - Pull-off at L 4
     - 3.58 / 2.18 / 3.05
   * - 3
     - A third sense-tail unit on each side (15 nA)
     - 0.09 / 0.10 / 0.34
   * - 4
     - A sixth OTA tail unit (30 nA)
     - 0.16 / 0.45 / 0.53
   * - 5
     - Excess mirror (MDA, MDOA, MDB, MDOB) at W 0.42, L 0.5 in place of W 1, L 1
     - 0.64 / 0.62 / 0.05
   * - 6
     - The same at L 1
     - 1.11 / 0.97 / not run
   * - 7
     - The same at L 0.8
     - 0.98 / 0.87 / not run

A stronger pull-off only raises the current that the excess mirror must overcome before the boost starts. Attempts 3
and 4 cost supply current at every corner, so attempt 5 is kept: it costs nothing, because the excess mirror
carries no current at idle. Drawn into the layout, it gives 0.67, 0.62 and 0.09 mV on the extracted core
(``signoff sim`` of the settling bench at the three corners), and the first integrator's margin stays at 55.9
degrees or more.

Settling from running states and at the crossings
-------------------------------------------------

The settling bench now steps the first integrator from a reset state and from two running states (the ideal loop's
decisions at half scale for six cycles, then the largest step or a half-scale step), and its row is the worst of the
three. Our own target is 0.7 mV in every case at every corner and crossing, against the specification's 1 mV. Before
the changes below, the extracted core gave 0.65, 0.69 and 0.11 mV at tt (reset, full, half), the boost passed 2 nA
2.7 to 3.1 us into p2, and x1 overshot by about 31 mV. Each attempt was run with ``signoff sim`` of the settling
bench on the schematic of the core (``--schematic``), at tt and at ff, 70 C, 1.98 V with the passives high
(``tools/crossings.toml``), the worst crossing.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - error_mv, worst case (tt / ff_hot_passives_high)
     - boost onset and fall to 10 % (tt)
   * - 1
     - The sensing node xas (xbs) is held at the edge of conduction in p1 by 1 nA through MDA, switched by p1
       (MSXA, MKXA), with 0.4 pF switched onto each summing node in p1
     - 0.53 / 1.59
     - 0.07 to 0.21 us, 5.1 us
   * - 2
     - As 1, with the subtraction mirror (MPA, MPAM, MPB, MPBM) cut from 12 to 3 um2 for a faster turn-off
     - 0.66 / 1.71
     - 0.04 us, 4.2 us
   * - 3
     - As 1, with 12 boost output units a side in place of 8
     - 0.25 / 1.08
     - not printed
   * - 4
     - As 1, with 16 boost output units a side
     - 0.06 at ff_hot, 0.28 at ss_cold / 0.79
     - 0.2 us, 5.0 us (ss_cold)

Attempt 2 turned the boost off a microsecond earlier and left the overshoot as it was, about 26 mV. The overshoot
comes from the slew itself: while the input pair is switched fully, the off side's load diode runs to the rail, and
the output keeps its current until that node has come back. The faster the slew ends, the more of the phase is left
for the quiescent tail to recover it, so attempt 4 is kept. Attempts 3 and 4 ran with the shorter settling bench
(three held cycles in place of seven). Read from the records of attempt 1 both ways, the two lengths give errors within 0.01 mV of each other. The crossing figure of attempt 1 and every later attempt include the CMFB that steers half of each sink. Attempt 4 costs loop margin in the transfer phase
with the boost forced (59.5 degrees at ff, 70 C, 1.62 V with the passives low, on the schematic), so it misses
the 60-degree target there, and it still misses the 0.7 mV target at the worst crossing. Both are listed in
``signoff/pending``.

Loop margin of the first integrator, 60-degree target
-----------------------------------------------------

The worst case was the hold phase at idle, 54.1 degrees at ss, 0 C, 1.62 V with the passives low. Each attempt was
run with ``signoff sim`` of the stability bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - pm_int1_deg (case)
   * - 1
     - 0.4 pF switched onto each summing node in p1 only (MIM capacitor to vss behind a minimum CMOS switch), which
       lowers the hold-phase feedback factor without touching p2; extracted core, 8 boost units
     - 63.5 at tt (p2 boost; p1 idle 66.5)
   * - 2
     - As 1 with 12 boost units, schematic
     - 60.7 at ff_hot_low_supply (p2 boost), 65.7 at ss_cold_passives_low
   * - 3
     - As 1 with 16 boost units, schematic
     - 59.5 at ff_hot_low_supply (p2 boost)
   * - 4
     - As 3 on the extracted core (``signoff run signoff/crossings.toml``)
     - 59.76 at ff_hot_low_supply (p2 boost)
   * - 5
     - As 4 with CL1 raised from 1.0 to 1.1 pF, extracted core
     - 61.19 at ff_hot_low_supply (p2 boost); settling 0.52 mV at ff_hot_passives_high, as before

Attempt 5 is kept. The hold-phase capacitor left the hold cases with margin to spare, so the load that the
transfer phase wants no longer costs the hold phase.
   * - 6
     - As 5 with the boost output units at three quarters of the diode's width (12 in effect), extracted core
     - 58.91 at ff_hot (p2 boost), 64.0 at tt, 60.16 at ff_hot_low_supply

With ib1 at 4 nA and the quarter-steered CMFB of the final circuit the same cases give 59.18 degrees at ff_hot and 60.42 at ff_hot_low_supply. The transfer phase with the boost forced at 50 nA a diode sets the margin at ff_hot. More CL1 or fewer boost units
would raise it at the cost of settling and of power, which has no margin left, so the 60-degree target stays
missed at ff_hot and is listed in ``signoff/pending``.

Power at tt, 1.8 V, input 0
---------------------------

Our own target is 0.45 uW, nominal and in both mismatch draws, at every input, against the specification's
0.5 uW. Each attempt is one ``signoff sim signoff/honedslew.toml modulator --corner tt --samples 0 --at input_fs=0``
on the extracted core of its own layout build.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - power_uw (OTA1 current)
   * - 1
     - OTA2's own smaller core, CL2 0.25 pF, ib2 1.56 nA, with OTA1 as it was before the margin work
     - 0.403 (OTA1 151 nA)
   * - 2
     - The margin work on OTA1 and the first integrator: sensing reset in p1 (4 nA), 16 boost units, half of each
       sink steered, W 40 cascodes, 0.4 pF hold capacitor, CL1 1.1 pF
     - 0.513 (213 nA)
   * - 3
     - As 2 with the boost units at three quarters of the diode's width
     - 0.519 (215 nA)
   * - 4
     - As 3 with the sensing reset at L 4 and at L 8 (about 2 nA and 1 nA)
     - 0.514 and 0.511 (213 and 211 nA)
   * - 5
     - As 3 with ib1 cut from 5 to 4 nA (bias M1 at W 3.2)
     - 0.502 (207 nA)
   * - 6
     - OTA2 with OTA1's p1 sensing reset (about 1.3 nA) and switched excess-mirror supply
     - 0.497 (OTA1 201 nA, OTA2 39.5 nA against 37.3), reverted

Neither the boost's gain nor the reset current nor the bias moves OTA1's current much, so the extra 60 nA is
charge that the class-A core moves, not current that it idles at. The quiescent supply of OTA1 in the stability
bench rose from 103 to 121 nA in p2 and 131 nA in p1.

Wrong decisions in the mismatch draws
-------------------------------------

The row ``decisions_mismatch`` allows no decision more than 5 mV on the wrong side of a run's own threshold, in
either mismatch draw at tt at the three inputs. The first CI run of the final circuit (revision 0571b45) missed it
with one decision in each of three runs, every one an SR latch flip in the quiet part of p2 (``doc/design_notes.rst``).
Each attempt ran the six runs with ``signoff sim signoff/honedslew.toml modulator --corner tt --samples 2`` on a copy
of the bench, on the extracted core. Six to ten runs shared the machine, so the CPU times compare only roughly.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Runs with a wrong decision (worst margin)
     - CPU a run
   * - 0
     - The bench as it stands: trapezoidal, xmu 0.4, maximum step 1 us
     - 3 of 6 (-212 mV)
     - 480 to 640 s
   * - 1
     - Maximum step 0.5 us
     - 1 of 6, two decisions (-189 mV)
     - 720 to 810 s
   * - 2
     - Maximum step 0.3 us
     - 1 of 6 (-133 mV)
     - 675 to 855 s
   * - 3
     - xmu 0.2
     - 1 of 6 (-27 mV)
     - 880 to 960 s
   * - 4
     - OTA2 with the p1 sensing reset, xmu 0.4
     - 2 of 6 (-163 mV)
     - 770 to 935 s
   * - 5
     - vntol 1e-7 in place of 1e-6
     - 2 of 6 (-290 mV)
     - 675 to 775 s
   * - 6
     - Gear integration (``option method=gear`` in place of xmu 0.4)
     - 1 of 6, two decisions (-131 mV)
     - 1785 to 2340 s

Every setting moved the flips to other cycles and draws, and none removed them. Each flip read (eleven, Gear's
included) came as OTA2's boost started in the quiet part of p2, and Gear shows that the integration formula is not
the cause.
