BRAND design review
===================

The plan was reviewed against the specification before design work began,
and a second reading of the plan followed. Each finding below was worked as
a concrete case, and the plan was fixed where the case held. The table
gives the severity, the fix and the run that covers each one.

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
     - ``make cell-y21`` (\|Y21\| at 26 GHz against current), sparam at
       every corner in ``signoff run``.
   * - DR-2
     - serious
     - The base-collector capacitance of each cell closes a loop through
       both lines. Nx 16 gives mu 0.88, and fast_cold with Nx 10 gives 0.97.
     - Cells Nx 10 or less, terminations sized on the cell's own loss,
       RFOUT damping sized for mu of 1.15 over the sweep.
     - sparam (mu_min and its frequency) at every corner in ``signoff run``,
       and the row ``mu`` of ``signoff/crossings.toml`` at the stability
       crossing.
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
     - noise at every corner, with each device's share, and the row ``nf``
       of ``signoff/crossings.toml`` at the hot crossing.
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
     - ``signoff/brand_cell_a.toml`` and the four other configurations of
       kind analog, and the layout keys in ``signoff/library.toml``, which
       both amplifier configurations include.

3. Findings of the first-stage runs and of the revised plan
------------------------------------------------------------

The first stage was run as it landed, at the five corners, at the crossings
of the ranges and over fifty mismatch seeds, and the revised plan was read
once more against those runs. The nine findings below changed the bias, the
cells and the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-13
     - serious
     - Slow devices with fast passives at 105 C and 1.33 V gave S21
       6.47 dB, NF 7.76 dB and a transient gain of 6.55 dB, and at -40 C
       S21 7.05 dB and a trim error of 2.18 %. The reference ran at a fifth
       of the cells' current density, so the cell current followed the
       sheet resistance of the on-chip resistors (cell A 6.53 mA there
       against 7.34 mA at slow_hot).
     - Reference units identical to the cells' units and at their density,
       the trim as switched mirror fingers, the filters re-tuned over the
       corners and crossings together, and every failing crossing kept as a
       corner of ``signoff/crossings.toml``.
     - trim bench and project row ``trim`` at every corner,
       ``make crossings`` (``doc/results/crossings.txt``), and the rows of
       ``signoff/crossings.toml`` in CI.
   * - DR-14
     - serious
     - Fifty seeds at tt gave S21 a mean of 9.30 dB, a sigma of 0.39 dB and
       one sample at 7.72 dB, while the ten locked seeds passed on their
       draw. The kit draws one area factor of 10 % sigma for each npn13G2
       instance, and each cell was one instance.
     - Each cell is a row of Nx 1 instances with a ballast of its own. A
       project row holds fifty seeds at tt as mean less three sigma.
     - project row ``s21_mismatch_50``, and ``make mismatch``
       (``doc/results/mismatch.txt``, two hundred seeds at tt and slow_hot).
   * - DR-15
     - serious
     - The kit's npn13G2 PCell draws multi-emitter devices that its DRC deck
       refuses, and the fixed cell in ``sg13g2_pr.gds`` is Nx 1, so a cell
       drawn as one Nx 10 device could pass neither DRC nor LVS.
     - The schematic is the array that is drawn, one instance a unit.
     - DRC and LVS in ``signoff/brand_cell_a.toml`` and
       ``signoff/brand_cell_b.toml``.
   * - DR-16
     - moderate
     - The first cut held only 0.12 dB of S21 at slow_hot, 0.11 dB of NF at
       fast_hot and 0.17 dB of transient gain at slow_hot, before any
       extracted capacitance.
     - The schematic is tuned for at least 0.5 dB on S21 and NF at every
       corner and kept crossing before drawing, and the pads are re-sized
       from the extracted capacitance. Where the margin is short, the design
       notes give it.
     - ``signoff run`` on the extracted core at every corner and crossing,
       design notes Section 7.
   * - DR-17
     - serious
     - With IREF at 0.5 mA, equal density leaves one reference unit, so no
       trim of switched units fits, and every other split either costs
       power, Cmu or gain.
     - IREF is scaled by an hv MOS mirror to two reference units at the
       cells' density, with the trim as 21, 23, 25 and 27 unit fingers of
       the NMOS mirror. The base-current compensation follows the code
       without switches.
     - trim bench at every corner and crossing, power row at tt.
   * - DR-18
     - serious
     - One reference unit's area draw moves both cells together by about
       7 % sigma, so S21 would spread by about 0.46 dB sigma at tt.
     - Two reference units, with their draw budgeted as a common term.
     - ``make mismatch``, fifty seeds at tt with the reference's mismatch
       on and off.
   * - DR-19
     - serious
     - Only the amplifier configuration would get the layout keys, so the
       crossings would keep simulating the schematic cells after drawing,
       with the pads re-sized for the extracted core.
     - One project file, ``signoff/library.toml``, carries the cells, the
       schematics and the layout keys, and both amplifier configurations
       include it.
     - the run folders of ``signoff run signoff/crossings.toml``, whose
       ``cells.spice`` holds the extracted blocks.
   * - DR-20
     - serious
     - A row of ten units is about 70 um long, and 10 pH in an emitter
       return fed from one end costs about 1.1 dB of S21, 2.7 dB if shared
       with the pads. A C-only extraction cannot see it.
     - Each cell's emitter return is a multi-metal plane fed from the middle
       of the row and brought out on its own pin VE. The pads return to VSS
       apart. The remaining inductance, estimated from the drawn plane, is
       a coil between VE and VSS in the top level.
     - cell_y21 and sparam at tt and slow_hot with and without the coil
       (design notes Section 7).
   * - DR-21
     - moderate
     - The planned block rows could not fail on a slip that LVS passes. A
       C-only extraction changes no DC figure, and a port held by a source
       hides its shunt capacitance.
     - Each drawn block holds a row that its layout moves: the cells' input
       and output capacitance in circuit, the bias block's code-2 current
       with resistance extracted, and the terminations' real part at 22 and
       29 GHz.
     - the configurations of kind analog, and the planted layout fault.

4. Findings of the runs of the drawn core, and of the power-down plan
---------------------------------------------------------------------

The drawn and extracted core was run again at ten crossings, over fifty
seeds at the worst one and with a transistor two-tone, and the plan of the
power-down mode and of the 60 GHz variant was read against the built
design. The eight findings below followed. DR-26 and DR-29 concern the
60 GHz variant, and their last column gives the runs of the variant as
built.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-22
     - serious
     - Slow HBTs with bcs passives at 105 C and 1.33 V, fifty seeds: S21
       mean 8.20 dB, sigma 0.12 dB, three seeds below 8 dB, mean less three
       sigma 7.84 dB. The seeds of a row are drawn at the first corner of
       its configuration only.
     - Damping moved from Rs into Rp and Rt2 raised by 10 %, which lifts
       that crossing to 8.60 dB and keeps mu at the stability crossing at
       1.087. A fifty-seed row at that crossing, listed first.
     - row ``s21_mismatch_50`` of ``signoff/crossings.toml``, 8.16 dB as
       mean less three sigma (design notes Sections 7.13 and 9.9).
   * - DR-23
     - moderate
     - The model's IIP3 was 0.9 to 1.9 dB above the extracted transistors'
       at tt and slow_hot, and the transistor figure moved by 1.7 dB with
       the solver tolerance.
     - The transistor two-tone at all five corners with reltol 1e-6,
       vntol 1e-9, 0.2 ps steps and two windows of four beat periods that
       must agree within 0.2 dB, and the model's nonlinearity extended.
     - ``make iip3-circuit`` (``doc/results/iip3_circuit.txt``), the model
       within 0.20 to 0.45 dB of the circuit at every corner.
   * - DR-24
     - moderate
     - ``make`` ran its benches one at a time, 4 min 30 s at tt, and took
       the kit from the shell, so ``make layout`` failed in a shell set for
       another kit.
     - The benches of ``make`` run in one ``signoff sim`` call side by side,
       the set-up builds its blocks in parallel, and the Makefile overrides
       PDK.
     - ``make`` timed from a clean clone, ``PDK=nokit make layout``.
   * - DR-25
     - serious
     - Wake-up at slow_cold: the plan left out the restart of the MOS
       mirror, about 33 ns for PGATE alone, so the budget of 100 ns did not
       hold.
     - The mirror's restart is in the budget, and the wake-up row stands at
       150 ns at every corner and at the slow-MOS, fast-HBT cold crossing.
     - row ``wake_1db`` of ``signoff/brand.toml`` (69.7 ns at slow_cold)
       and of ``signoff/crossings.toml`` (76.1 ns).
   * - DR-26
     - serious
     - 60 GHz gain: cell A's input loading grows with the square of
       frequency, so the two-cell form reaches about 8.6 dB at tt and
       6.7 dB at slow_hot.
     - The variant starts with its budget and a recorded choice among its
       levers.
     - ``make cell60`` (\|Y21\|, capacitance and own input loss at 60 GHz
       over unit count and density, every corner), the budget and the
       recorded choice in design notes Sections 10.1 to 10.4, and rows
       ``s21`` and ``nf`` of ``signoff/brand60.toml`` at every corner. The
       two-cell form reaches 7.73 dB at tt and 4.96 dB at slow_hot
       (signoff run, schematic), below the plan's 8.6 and 6.7 dB, because
       the stability of the fast-HBT cold crossings bounds the gain (design
       notes Section 10.2). Both rows are missed after four tuned designs
       and stand in ``signoff/pending``.
   * - DR-27
     - moderate
     - A clamp on the IREF pin makes the pin a load: with the benches'
       reference, about 28 uA flows with the source disabled and 0.39 to
       0.63 mA with it left on.
     - A PMOS series switch between the pin and the mirror's gate net, the
       clamp behind it, and a bench reference that saturates at its supply.
     - rows ``pd_current``, ``pd_current_corners`` and ``pd_iref_on``, and
       the planted fault ``clamp_on_pin``, which draws the clamp on the pin
       side and fails ``pd_iref_on`` with 413 to 656 uA (signoff run, with
       the clamp of 16 um).
   * - DR-28
     - moderate
     - An enable at the gates of the source switches M2 and M4 enters the
       mirror's finger ratio, so at 0.7 VDD and slow_cold the code-2 current
       rises by 2.5 to 12 % and codes 0 and 1 collapse.
     - M2 and M4 stay gated by VDD, and EN acts through the series switch,
       the clamps and the PGATE pull-up from a two-inverter buffer. The
       threshold rows are two-sided at codes 0 and 3.
     - rows ``en_threshold_low`` and ``en_threshold_high`` at every corner
       (the cell current at 0.7 VDD equal to its value at VDD to seven digits).
   * - DR-29
     - moderate
     - At 60 GHz the Cmu loop is about 0.7 at the upper band edge, so
       undamped mu would be near 0.8 to 0.9.
     - A stability line beside the gain line in the variant's budget.
     - design notes Section 10.2: undamped mu 0.88 at fast_cold in band,
       \|S12 S21\| 0.75. Rows ``mu`` and ``mu_high`` of
       ``signoff/brand60.toml`` at every corner (1.149 and 1.133, signoff
       run, schematic) and ``mu`` of ``signoff/brand60_crossings.toml`` at
       the eight crossings (1.104 at fastdev_slowpass_cold), which the
       first tuning missed with 0.67 (design notes Section 10.6).

5. Findings of the runs of the power-down mode as built
-------------------------------------------------------

The landed power-down mode was run again on a clean clone, at five more
MOS and HBT crossings, after a short power-down with capacitance on the
IREF pin, and with the reference on a supply above VDD. Only the last case
failed (DR-30). The change it called for was then read once, which gave
DR-31 to DR-34, and DR-35 came from checking the first fix. The built fix
is the gate circuit of DR-35.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-30
     - serious
     - EN low and the reference left on from a supply above VDD: the series
       switch's gate stood at most at VDD, so the switch conducted, and
       with the reference on 3.3 V the amplifier drew 1.35 to 3.23 mA from
       VDD in power-down.
     - The switch's gate follows the pin in power-down, through 1.2 Mohm
       of rhigh, and the pin table states the compliance of 0 to 3.3 V.
     - row ``pd_iref_high`` at every corner (0.025 uA at most, fast_hot),
       and the planted fault ``gate_resistor_on_vdd``, which returns the
       resistor to VDD and fails it with 410 to 653 uA.
   * - DR-31
     - serious
     - A selector of the higher supply feeding an inverter for the switch's
       gate keeps the inverter's PMOS on while the pin is at 3.3 V, so the
       amplifier cannot wake and a power-up with EN tied high never starts.
     - No inverter on a node above VDD. An hv NMOS M20 gated by ENON pulls
       the gate to VSS against the resistor's few uA.
     - row ``power_up`` at every corner (the cell current with the
       reference on 3.3 V within 0.0003 % of its value with the reference
       on VDD), row ``wake_1db_ref_high`` at tt (45.8 ns) and the record
       of ``make wake-high`` (30.8 to 67.9 ns).
   * - DR-32
     - serious
     - A two-PMOS selector drives nothing while the pin is within a
       threshold of VDD, where it sits in operation and with the reference
       on VDD.
     - No selector. The resistor ties the gate to the pin at every pin
       voltage.
     - rows ``pd_iref_on``, ``pd_en_open`` and ``pd_current`` at codes 0
       and 3, and ``power_up``.
   * - DR-33
     - moderate
     - The kit's hv MOS is rated for 3.3 V between drain and source, which
       the switch carries in power-down from the pin to the clamped gate
       net.
     - The IREF pin's compliance is stated as 0 to 3.3 V and tested at
       3.3 V.
     - row ``pd_iref_high`` (reference on 3.3 V), pin tables of README and
       datasheet.
   * - DR-34
     - moderate
     - No row had an EN edge or a supply ramp with the pin above VDD, so
       DR-31 and DR-32 would have passed CI.
     - A power-up with EN tied high and the reference on 3.3 V as a row at
       every corner, and a wake-up from that power-down.
     - rows ``power_up`` and ``wake_1db_ref_high``, and ``make wake-high``
       at tt, slow_cold and fast_hot.
   * - DR-35
     - serious
     - A weak PMOS from the pin to the switch's gate, gated by the enable,
       stays off when EN falls in operation at slow_cold, since the clamp
       holds the pin near 0.8 V, so the switch stays closed.
     - The gate is tied to the pin through rhigh, which conducts at any
       voltage. Its current in operation stays under 0.5 % of IREF, and
       the clamp was widened to 16 um so that the cells turn off within
       50 ns while the switch opens.
     - rows ``pd_entry`` at every corner, at the slow-MOS, fast-HBT cold
       crossing and at the fast-device, slow-passive hot crossing (0.15
       to 0.30 us against 1 us), and ``gate_resistor`` (0.19 % at most).
