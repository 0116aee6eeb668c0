BRAND design review
===================

The plan was reviewed against the specification before design work began,
and a second reading of the plan followed. Each finding below was worked as
a concrete case, and the plan was fixed where the case held. The table
gives the severity, the fix and the run that covers each one. A run marked
*stage 2* belongs to the corner and layout stage and has not been made yet.

1. Findings of the first review
-------------------------------

The first review found ten faults, listed here in the order of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - A single Nx 10 device at 5 mA runs into high injection, so only
       under 1 ohm of emitter ballast fits before S21 falls below 8 dB.
     - Ballast under 1 ohm, cells at 5 to 8 mA, mirror ratio set by device
       ratio and matching with self-heating on.
     - ``make cell-y21`` (|Y21| at 26 GHz against current), sparam at tt.
       Corners in stage 2.
   * - DR-2
     - serious
     - The base-collector capacitance of each cell closes a loop through
       both lines. Nx 16 gives mu 0.88, and fast_cold with Nx 10 gives 0.97.
     - Cells Nx 10 or less, terminations sized on the cell's own loss,
       RFOUT damping sized for mu of 1.15 over the sweep.
     - sparam (mu_min and its frequency) at every corner in ``signoff run``.
       The stability crossing run in stage 2.
   * - DR-3
     - serious
     - Pads sized from the short-circuit input capacitance miss the Miller
       part, so C1 is 17 % high and S11 reaches -7.6 dB.
     - Pads sized from the in-circuit capacitance at 26 GHz.
     - ``make cell-y21`` (in-circuit capacitances), sparam s11 and s21.
   * - DR-4
     - serious
     - The noise budget left out base resistance and hot resistors, and the
       crossing of slow transistors with bcs passives at 105 C reaches
       7.4 dB.
     - Per-corner noise budget with rb from the model and resistors hot.
     - noise at every corner, with each device's share. The hot crossing
       in stage 2.
   * - DR-5
     - serious
     - At slow_cold the bias settles slowly, and a tone measured early sees
       the cell currents still rising.
     - The function bench starts its tone once both collector currents are
       within 1 %, checks that, and compares two windows within 0.1 dB.
     - function at every corner in ``signoff run``.
   * - DR-6
     - moderate
     - The RFOUT damping costs about 0.7 dB in band and was missing from the
       gain table.
     - Damping counted in the gain budget.
     - sparam at tt with and without Rs and Rp: 0.87 dB in band, mu 1.20
       against 1.02 (design notes, 1.4).
   * - DR-7
     - moderate
     - The gain table's line items did not add up, and the binding case is
       mid-band at slow_hot.
     - Gain budget replaced by the sweep minimum of the whole amplifier.
     - sparam s21_min_db with its frequency at every corner.
   * - DR-8
     - moderate
     - Band edges out of order make every element negative with an
       unchanged response, so a comparison of the two forms cannot see it.
     - The synthesis refuses each such specification by name.
     - ``tests/test_synth.py``, one case each.
   * - DR-9
     - moderate
     - Base-current compensation that is exact only at code 2 shrinks the
       trim span at slow_hot.
     - The compensation follows the code, each code within 2 % at every
       corner.
     - trim bench, project row ``trim``, at every corner.
   * - DR-10
     - moderate
     - A plain cap_cmim RF ground hides a self-resonance near 16 GHz.
     - RF-path capacitors are cap_rfcmim, LP set with that model in place.
     - sparam, with every RF-path capacitor a cap_rfcmim.

2. Findings of the second review
--------------------------------

The second reading found two more cases. Both were checked by the shortest
run that shows them.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-11
     - serious
     - An ideal VDD in the benches shorts the on-chip decoupling, so the
       collector line's RF ground is never tested. With an ideal VDD,
       deleting the decoupling changes no figure of the sparam bench at tt.
       With a 0.3 nH supply feed it drops the least S21 from 9.4 to
       -2.0 dB, rejection at 10 GHz from 32.2 to 11.0 dB and mu from 1.20
       to 1.03 (``signoff sim sparam``, tt, on a copy with
       ``tests/faults/no_decoupling.patch``).
     - Every bench feeds VDD through 0.3 nH and 0.05 ohm. The collector
       line's LP is tuned with the decoupling models in place.
     - supply bench, project row ``supply_rf_ground`` (VDD node impedance
       at 25.3 GHz), at every corner.
   * - DR-12
     - serious
     - The layouts are drawn in stage 2 but only a configuration of kind
       models exists, so an extracted cell with a resistive base or an LVS
       error would never reach a binding row.
     - Each drawn block gets a configuration of kind analog, and the
       amplifier benches take the extracted netlists of the drawn blocks.
     - Stage 2. Listed in ``signoff/pending`` until the layouts exist.
