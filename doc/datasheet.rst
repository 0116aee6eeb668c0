BRAND datasheet
===============

Band-pass distributed amplifier, 22 to 29 GHz, IHP SG13G2.

1. Description
--------------

BRAND is a dual Norton band-pass distributed amplifier, the receive front
end of a K-band radar sensor. It amplifies 22 to 29 GHz by at least 8 dB
between 50 ohm ports and rejects what lies outside that band. Its base and
collector lines are identical third-order Butterworth band-pass filters
(20 to 32 GHz, centred at 25.3 GHz), each in the mirror-symmetric dual
Norton form, so the 1.33 nH series coil of the canonical form becomes small
T-sections of coils and MIM capacitors. Two common-emitter gain cells couple
the lines. Cell A is a row of ten npn13G2 Nx 1 units and cell B a row of
nine. Cell A senses the input end of the base line and drives the terminated
end of the collector line. Cell B senses the terminated end of the base line
and drives the output end. Each path therefore holds one whole filter, and
the two collector currents add in phase at RFOUT. The cell current is set by
device ratio from an external PTAT current IREF, so the transconductance
holds over temperature, and a 2-bit trim scales it in steps of about 8 %.
A static enable pin EN switches the whole amplifier off between radar
frames, and it wakes up within 76 ns at every corner and crossing
(Section 11). A 60 GHz variant with the same pins and bias block is
described in Section 12.

The key figures are listed below. Each is the worst over the five corners
of Section 3. Every figure in this datasheet names its run and corner.
"signoff run, extracted" is ``signoff run signoff/brand.toml`` on the
current design, with every leaf block simulated from its drawn layout
(extracted by Magic, capacitance only) and the trim at code 2. "signoff
run, model" is the model bench of the same run, which fits the gain-cell
model of Section 8 to the extracted cells.

=================================  ===========  ==========  ==================================
Parameter                          Limit        Worst       Run and corner
=================================  ===========  ==========  ==================================
S21, least from 22 to 29 GHz       ≥ 8 dB       9.11 dB     signoff run, extracted, slow_hot
S11, greatest from 22 to 29 GHz    ≤ -8 dB      -9.39 dB    signoff run, extracted, slow_hot
S22, greatest from 22 to 29 GHz    ≤ -8 dB      -12.54 dB   signoff run, extracted, fast_hot
Rejection at 10 GHz                ≥ 20 dB      31.87 dB    signoff run, extracted, slow_hot
Rejection at 50 GHz                ≥ 20 dB      23.24 dB    signoff run, extracted, fast_hot
Noise figure at 26 GHz             ≤ 7 dB       5.69 dB     signoff run, extracted, fast_hot
Stability factor mu, 1 to 80 GHz   ≥ 1.05       1.161       signoff run, extracted, slow_hot
Supply power                       ≤ 21 mW      19.98 mW    signoff run, extracted, tt
Model S21 against the circuit      ≤ 1 dB       0.101 dB    signoff run, model, fast_cold
IIP3 at 26 GHz (stretch)           ≥ -10 dBm    -2.92 dBm   signoff run, model, fast_cold
=================================  ===========  ==========  ==================================

2. Block diagram and pins
-------------------------

2.1 Block diagram
~~~~~~~~~~~~~~~~~

The amplifier is drawn below. Everything outside the brackets is a
SPICE element of the top level (``spice/brand_bpda.spice``).

::

   RFIN --Cdc--+
               |
               a1 --LS--+--LX-- C2' --LX--+--LS-- b1 --[brand_term_in]-- VSS
               |        |                 |       |     Rt1, RF ground
               |        LP                LP      |
               |        |                 |       |
               |    RF ground         RF ground   |
               |                                  |
        [brand_cell_a]                      [brand_cell_b]
        ten units, VE to VSS                nine units, VE to VSS
        through 3 pH || 4 ohm               through 3 pH || 4 ohm
               |                                  |
               a2 --LS--+--LX-- C2' --LX--+--LS-- b2 --Rs--Cdc--+-- RFOUT
               |        |                 |                     |
       [brand_term_out] LP                LP                    Rp
         Rt2 to VDD     |                 |                     |
                       VDD               VDD                   VSS

   IREF, TRIM1, TRIM0, EN --> [brand_bias] --> VB --> rhigh feed into each cell
   VDD: 4.8 pF of decoupling, damped by 8 ohm in series with 17 pF

2.2 Pins of the IP
~~~~~~~~~~~~~~~~~~

The pins of the IP are listed below.

============  ========  =============================================  ===============================
Pin           Type      Function                                       Level
============  ========  =============================================  ===============================
RFIN          input     RF input, 50 ohm                               DC blocked on chip (1.35 pF)
RFOUT         output    RF output, 50 ohm                              DC blocked on chip
IREF          input     reference current into the pin                 0.5 mA at 27 C, PTAT, 0 to 3.3 V
                                                                       with EN low
TRIM1, TRIM0  input     trim code, static CMOS                         0 or VDD, code 2 nominal, open
                                                                       reads code 2
EN            input     enable, static CMOS, high for on               0 or VDD, open reads off
VDD           supply    supply of the cells, bias and terminations     1.40 V
VSS           ground    ground and substrate
============  ========  =============================================  ===============================

2.3 Leaf blocks
~~~~~~~~~~~~~~~

The five leaf blocks are xschem schematics, drawn by
``layout/brand_layout.py`` and signed off one by one, each with DRC, LVS
and a row that a layout slip moves. They are listed below with their pins.

==============  ===========================  =====================================================
Block           Pins                         Contents
==============  ===========================  =====================================================
brand_cell_a    IN OUT VB VE VSS             ten npn13G2 Nx 1 units in one row, each with a 5 ohm
                                             rppd ballast into the emitter plane VE, rhigh base
                                             feed of 1.41 kohm from VB, cap_rfcmim pads at IN and
                                             OUT returned to VSS
brand_cell_b    IN OUT VB VE VSS             the same row with nine units and a 1.57 kohm feed
brand_bias      IREF TRIM1 TRIM0 EN VB       hv NMOS mirror with the trim fingers, hv PMOS mirror,
                VDD VSS                      two reference units with dummies, 3 pF on VB, the
                                             enable of Section 11 and the trim pins' pulls
brand_term_in   IN VSS                       Rt1, two rppd bars of 148 ohm in parallel, on a
                                             cap_rfcmim RF ground of 1.9 pF
brand_term_out  IN VDD VSS                   Rt2, two rppd bars of 123 ohm in parallel, to VDD
==============  ===========================  =====================================================

The pins of the leaf blocks have the functions below.

========================  =====================================================================
Pin                       Function
========================  =====================================================================
IN                        base of a cell's row, or the line end that a termination loads
OUT                       collector of a cell's row
VB                        bias voltage of the reference units, fed into each cell by rhigh
VE                        emitter return of a cell, to VSS in the top level
IREF, TRIM1, TRIM0, EN    the IP pins of the same name
VDD, VSS                  supply and ground, VSS also ties the substrate
========================  =====================================================================

3. Operating conditions
-----------------------

The operating range of the IP is listed below. Every figure of Section 4
is taken inside it, with 50 ohm ports, trim code 2 and IREF from a PTAT
source with 50 kohm in parallel.

===============================  =======  =======  =======  ======  ======================================
Parameter                        Min      Typ      Max      Unit    Note
===============================  =======  =======  =======  ======  ======================================
Supply voltage VDD               1.33     1.40     1.47     V       fed through 0.3 nH and 0.05 ohm
Temperature                      -40      27       105      C
IREF                             0.388    0.500    0.630    mA      0.5 mA × T / 300.15 K
IREF pin below VDD               0.33                       V       worst 0.333 V, see below
IREF pin, EN low                 0                 3.3      V       source off, on VDD or on 3.3 V
TRIM1, TRIM0                     0                 VDD      V       static, hv switches, or open
EN, high                         0.7 VDD           VDD      V       Section 11
EN, low                          0                 0.3 VDD  V       or open
Port impedance, RFIN and RFOUT            50                ohm
===============================  =======  =======  =======  ======  ======================================

The IREF pin sits at least 0.333 V below VDD at every corner (trim bench,
signoff run, extracted, slow_hot), so a PMOS PTAT source fits. This
includes the drop of the enable's series switch (Section 11). With EN low
the pin rises to the compliance of the source, which may be anything up to
3.3 V, the hv devices' rating, so the source may run from VDD or from a
3.3 V domain (Section 11.4). The
S-parameter and noise figures are small-signal. The transient gain is taken
with a -30 dBm tone at 26 GHz. The least collector-base voltage is 0.410 V
(trim bench, signoff run, extracted, slow_cold).

The five corners of the sign-off are listed below. The process key sets
the MOS corner, and the resistor, capacitor and HBT corners are set apart.

==========  =======  =====================  =======  ===========
Corner      MOS      res, cap, hbt          VDD      Temperature
==========  =======  =====================  =======  ===========
tt          tt       typ                    1.40 V   27 C
slow_cold   ss       wcs                    1.33 V   -40 C
slow_hot    ss       wcs                    1.33 V   105 C
fast_cold   ff       bcs                    1.47 V   -40 C
fast_hot    ff       bcs                    1.47 V   105 C
==========  =======  =====================  =======  ===========

The eight crossings of the ranges are listed below. They are run by
``make crossings``, and the rows that bind there are held in CI by
``signoff/crossings.toml``.

======================  =======  ========  =======  =======  ===========
Crossing                MOS      res, cap  hbt      VDD      Temperature
======================  =======  ========  =======  =======  ===========
fast_hot_low            ff       bcs       bcs      1.33 V   105 C
slow_cold_high          ss       wcs       wcs      1.47 V   -40 C
slowdev_fastpass_hot    ss       bcs       wcs      1.33 V   105 C
slowdev_fastpass_cold   ss       bcs       wcs      1.33 V   -40 C
fastdev_slowpass_cold   ff       wcs       bcs      1.47 V   -40 C
fastdev_slowpass_hot    ff       wcs       bcs      1.47 V   105 C
slowmos_fasthbt_cold    ss       wcs       bcs      1.33 V   -40 C
fastmos_slowhbt_hot     ff       bcs       wcs      1.47 V   105 C
======================  =======  ========  =======  =======  ===========

4. Electrical characteristics
-----------------------------

4.1 At every corner
~~~~~~~~~~~~~~~~~~~

The table below gives every measured row of the sign-off at each corner,
and S21 at 26 GHz, which has no limit. Each figure is from the signoff run,
extracted, at the corner of its column. Rows marked "project" are the
project's own, and the ripple and IIP3 rows are stretch rows. The last
three rows are from the model bench of the same run (Section 8).

======================================  ==========  ======  =========  ========  =========  ========  =====
Parameter                               Limit       tt      slow_cold  slow_hot  fast_cold  fast_hot  Unit
======================================  ==========  ======  =========  ========  =========  ========  =====
S21, least from 22 to 29 GHz            ≥ 8         10.91   10.37      9.11      11.80      11.34     dB
S21 at 26 GHz                                       11.01   10.47      9.81      12.22      11.49     dB
S11, greatest from 22 to 29 GHz         ≤ -8        -14.00  -9.83      -9.39     -13.59     -13.19    dB
S22, greatest from 22 to 29 GHz         ≤ -8        -13.39  -14.05     -13.66    -12.86     -12.54    dB
Rejection at 10 GHz                     ≥ 20        33.13   32.68      31.87     34.43      33.79     dB
Rejection at 50 GHz                     ≥ 20        24.88   26.53      26.52     23.30      23.24     dB
Rejection below the band (project)      ≥ 15        21.01   21.31      20.71     21.08      20.66     dB
mu, least from 1 to 80 GHz              ≥ 1.05      1.169   1.163      1.161     1.187      1.182
mu, least from 80 to 400 GHz (project)  ≥ 1.05      1.131   1.138      1.136     1.128      1.125
Noise figure at 26 GHz                  ≤ 7         4.70    4.08       5.62      4.18       5.69      dB
Supply power                            ≤ 21        19.98   \-         \-        \-         \-        mW
Transient gain at 26 GHz                ≥ 8         11.00   10.46      9.81      12.20      11.47     dB
In-band ripple, 22 to 29 GHz            ≤ 1.5       0.66    0.65       1.23      0.81       0.66      dB
VDD node impedance, 25.3 GHz (project)  ≤ 2         0.934   0.847      0.847     1.022      1.030     ohm
Worst trim code error (project)         ≤ 2         0.40    0.35       0.87      0.25       0.46      \%
Model S21 against the circuit           ≤ 1         0.035   0.020      0.005     0.101      0.079     dB
IIP3 of the model at 26 GHz (stretch)   ≥ -10       0.76    -1.23      3.70      -2.92      2.73      dBm
gm of cell B over cell A (project)      0.88-0.92   0.903   0.902      0.901     0.908      0.905
======================================  ==========  ======  =========  ========  =========  ========  =====

Rejection is S21 at 25.3 GHz less S21 at 10 or 50 GHz. Rejection below the
band is S21 at 25.3 GHz less the greatest S21 from 1 to 10 GHz, which falls
at 2.7 to 2.8 GHz. The least in-band S21 lies at 22 GHz at tt and
fast_cold, at 29 GHz at slow_cold and slow_hot and at 27 GHz at fast_hot.
The least mu from 1 to 80 GHz falls at 80 GHz, the end of that sweep, at
every corner, and the project row holds mu on from 80 to 400 GHz, where it
falls to 1.125 to 1.138 at 111 to 124 GHz. The noise figure comes from
``.noise`` with the source at 290 K. The VDD node impedance is taken through
the 0.3 nH supply feed. The supply power row is specified at tt only, and
Section 7 gives the other corners. The transient gain at tt is also held by
a row of its own at tt alone.

4.2 Mismatch
~~~~~~~~~~~~

The npn13G2 model draws one area factor of 10 % sigma for each instance,
and every unit of the cells and of the reference is an instance of its own.
The S21 and noise figure spread over fixed seeds is listed below.

===============  ========  =====  =====  ======  =============  =====  =========  ==========================
Figure           Corner    Seeds  Mean   Sigma   3-sigma bound  Least  Greatest   Run
===============  ========  =====  =====  ======  =============  =====  =========  ==========================
S21, least (dB)  tt        10     \-     \-      \-             10.06  11.23      signoff run, extracted
S21, least (dB)  tt        50     10.83  0.38    9.70           \-     \-         signoff run, extracted
S21, least (dB)  tt        200    10.84  0.32    9.89           9.66   11.44      make mismatch, extracted
S21, least (dB)  slow_hot  200    9.11   0.092   8.84           8.81   9.37       make mismatch, extracted
S21, least (dB)  crossing  50     8.61   0.15    8.16           \-     \-         signoff run, extracted
NF (dB)          tt        200    4.68   0.091   4.95           4.39   4.89       make mismatch, extracted
NF (dB)          slow_hot  200    5.60   0.061   5.79           5.42   5.75       make mismatch, extracted
===============  ========  =====  =====  ======  =============  =====  =========  ==========================

The 3-sigma bound is the mean less three sigma for S21 and the mean plus
three sigma for the noise figure. The ten-seed row holds the least sample
against 8 dB, and the fifty-seed rows hold the mean less three sigma
against 8 dB. Their mean and sigma follow from the bounds that the run
prints (9.70 and 11.96 dB at tt, 8.16 and 9.05 dB at the crossing). The
crossing is slowdev_fastpass_hot, slow HBTs with bcs passives at 105 C and
1.33 V, which holds the least S21 of every corner and crossing. It comes
first in ``signoff/crossings.toml``, since the seeds of a row are drawn at
the first corner of its configuration only, and its own row there holds it
(BRAND design notes, Section 7.13). The 200-seed figures are recorded in
``doc/results/mismatch.txt``, and every sample there meets its limit. With
the reference units' mismatch off, fifty seeds at tt give a sigma of
0.21 dB against 0.38 dB with it on (make mismatch, extracted, tt), so the
common draw of the two reference units adds about 0.31 dB of sigma.

4.3 Crossings
~~~~~~~~~~~~~

The shortest bench of each block was run once at every crossing of
Section 3. The figures are listed below, from ``make crossings`` on the
extracted core (``doc/results/crossings.txt``), with the limits of 4.1.

======================  =====  ======  ======  =====  ========  ====  =========  ========
Crossing                S21    S11     S22     mu     mu, high  NF    Tran gain  Trim err
======================  =====  ======  ======  =====  ========  ====  =========  ========
fast_hot_low            11.19  -13.40  -12.64  1.181  1.125     5.70  11.32      0.28
slow_cold_high          10.51  -9.78   -14.03  1.163  1.138     4.07  10.60      0.41
slowdev_fastpass_hot    8.59   -13.08  -12.26  1.177  1.128     6.48  8.64       0.76
slowdev_fastpass_cold   9.33   -15.19  -12.75  1.179  1.129     4.91  9.41       0.26
fastdev_slowpass_cold   13.14  -9.44   -12.06  1.087  1.137     3.27  13.13      0.09
fastdev_slowpass_hot    12.44  -8.89   -13.68  1.163  1.134     4.65  12.51      0.83
slowmos_fasthbt_cold    12.76  -9.76   -12.15  1.105  1.136     3.30  12.84      0.04
fastmos_slowhbt_hot     8.74   -12.98  -12.23  1.177  1.128     6.48  8.79       0.87
======================  =====  ======  ======  =====  ========  ====  =========  ========

S21 is the least from 22 to 29 GHz, S11 and S22 the greatest there, all in
dB. "mu" is the least from 1 to 80 GHz and "mu, high" from 80 to 400 GHz.
NF is at 26 GHz in dB, the transient gain at 26 GHz in dB and the trim error
in %. Rejection at 10 GHz stays at 32.67 dB or more, at 50 GHz at 22.88 dB
or more, and below the band at 19.80 dB or more at every crossing. The
power-down figures of Section 11 hold at every crossing too: isolation
-16.66 dB or better (slow_cold_high), off current 0.023 uA or less with the
reference on, off or EN open and 0.025 uA or less with it on from 3.3 V
(fastdev_slowpass_hot), entry into power-down within 0.30 us
(fastdev_slowpass_hot), cell current after a power-up with the reference
on 3.3 V within 0.0003 % of its value with the reference on VDD, open trim
pins within 0.0003 % of code 2, the switch gate's resistor at 0.22 % of
IREF at most (slowdev_fastpass_cold), and the IREF pin 0.333 V or more
below VDD (slowdev_fastpass_hot).

The rows that failed at a crossing in the first cut or stand near their
limit there, and mu at the stability crossing, are held by ``signoff run
signoff/crossings.toml`` on the extracted core, which passes. Its worst
figures are S21 8.59 dB, NF 6.48 dB and transient gain 8.64 dB at
slowdev_fastpass_hot, trim error 0.87 % at fastmos_slowhbt_hot, mu 1.087
at fastdev_slowpass_cold, S21 over fifty seeds 8.16 dB as mean less three
sigma at slowdev_fastpass_hot, the wake-up 76.1 ns at slowmos_fasthbt_cold
and the entry into power-down 0.30 us at fastdev_slowpass_hot. The S21
margin against 8 dB is 0.59 dB at
slowdev_fastpass_hot and 0.74 dB at fastmos_slowhbt_hot. Both combine the
lowest transit frequency with the bcs resistor corner, which lowers both
terminations (BRAND design notes, Section 7.13).

5. Typical curves
-----------------

The curves below are made by ``make plots`` from the signoff run and the
recorded runs that each caption names.

.. figure:: plots/sparam_corners.png

   Figure 1. S21, S11 and S22 against frequency at the five corners
   (signoff run, extracted).

.. figure:: plots/nf_frequency.png

   Figure 2. Noise figure against frequency at every corner (make
   noise-sweep, extracted, ``doc/results/nf_sweep.txt``).

The noise figure is specified at 26 GHz only. Toward the band edges it
rises, and at slow_hot it reaches 7.37 dB at 22 GHz and 8.04 dB at 29 GHz
(make noise-sweep, extracted, slow_hot). Across 22 to 29 GHz it stays at
6.67 dB or less at the other corners.

.. figure:: plots/mu_frequency.png

   Figure 3. Stability factor mu and the source-side mu' against
   frequency (signoff run, extracted).

Either factor above 1 at every frequency is enough for unconditional
stability, and the specification holds mu. The source-side mu' comes
closer to 1. Its least is 1.012 to 1.018 at 1 GHz, and 1.039 to 1.041
between 145 and 161 GHz above the sweep (signoff run, extracted, the five
corners).

.. figure:: plots/s21_mismatch.png

   Figure 4. Least S21 from 22 to 29 GHz over fifty mismatch seeds at tt
   (signoff run, extracted, row s21_mismatch_50).

.. figure:: plots/layout.png

   Figure 5. The five drawn leaf blocks (make layout).

6. Trim
-------

TRIM1 and TRIM0 switch unit fingers of the hv NMOS mirror that carries
IREF onward. IREF enters 50 fingers (8/2 um each), and 21 output fingers are
always on, 2 follow TRIM0 and 4 follow TRIM1. A PMOS mirror of ratio 5 then
lifts the result to the two reference units, 1.25 mA at code 2 and 27 C.
Each code scales both cell currents by an exact finger count. The codes are
listed below with the ratio of both cell currents to code 2 (trim bench,
signoff run, extracted).

====  =====  =====  ============  ============  ==========  ==================
Code  TRIM1  TRIM0  NMOS fingers  Design ratio  Ratio, tt   Ratio, five corners
====  =====  =====  ============  ============  ==========  ==================
0     0      0      21            0.84          0.843       0.838 to 0.847
1     0      VDD    23            0.92          0.922       0.919 to 0.924
2     VDD    0      25            1.00          1           1
3     VDD    VDD    27            1.08          1.078       1.075 to 1.081
====  =====  =====  ============  ============  ==========  ==================

The trim row takes each cell's own ratio against its design value. Its
worst code lies 0.87 % from its design value (signoff run, extracted,
slow_hot), against the 2 % limit. Over the crossings it reaches 0.87 %
(make crossings, extracted, fastmos_slowhbt_hot).

Open trim pins read code 2 through weak pulls, which draw
under 0.1 uA from a driver held against them (Section 11.5).

The amplifier at each trim code is listed below (make trim-s21, extracted,
tt, recorded in ``doc/results/trim_s21.txt``).

====  ==============  =============  ===========  ===========  ============
Code  S21, least      S21 at 26 GHz  S11, worst   S22, worst   Supply power
====  ==============  =============  ===========  ===========  ============
0     9.98 dB         10.50 dB       -12.84 dB    -14.02 dB    16.96 mW
1     10.47 dB        10.77 dB       -13.42 dB    -13.69 dB    18.47 mW
2     10.91 dB        11.01 dB       -14.00 dB    -13.39 dB    19.98 mW
3     11.19 dB        11.22 dB       -13.96 dB    -13.11 dB    21.47 mW
====  ==============  =============  ===========  ===========  ============

The specification takes every figure at code 2. Code 3 draws 21.47 mW at
tt, above the 21 mW that the power row holds at code 2.

7. Supply power
---------------

The supply power at tt is 19.98 mW at 14.27 mA, with cell A at 6.41 mA and
cell B at 5.77 mA (power bench, signoff run, extracted, tt). The enable
draws no current from VDD when on, and its pull-down about 1 uA from the EN
driver. The limit of
21 mW holds at tt only. The other corners are listed below from the trim
bench's operating point at code 2, whose supply current includes IREF, the
bias block and both cells, and from the cell bench of ``make cell-y21``.

==========  ======  ======  ========  ======  ======  ========  ========  ===========
Corner      VDD     Temp    IREF      Cell A  Cell B  Supply    Power     Y21, cells
==========  ======  ======  ========  ======  ======  ========  ========  ===========
tt          1.40 V  27 C    0.500 mA  6.48    5.83    14.31 mA  20.04 mW  224.3 mS
slow_cold   1.33 V  -40 C   0.388 mA  4.82    4.34    10.70 mA  14.23 mW  197.4 mS
slow_hot    1.33 V  105 C   0.630 mA  7.55    6.79    16.82 mA  22.38 mW  198.1 mS
fast_cold   1.47 V  -40 C   0.388 mA  5.43    4.89    11.91 mA  17.50 mW  257.7 mS
fast_hot    1.47 V  105 C   0.630 mA  8.66    7.80    19.02 mA  27.96 mW  254.6 mS
==========  ======  ======  ========  ======  ======  ========  ========  ===========

Cell currents are in mA (trim bench, signoff run, extracted, at each
corner). The power is VDD times the supply current. \|Y21\| is that of both
cells together at 26 GHz (make cell-y21, extracted, at each corner,
recorded in ``doc/results/cell_y21.txt``). At tt the trim bench gives
20.04 mW against the 19.98 mW of the power bench, because it feeds the
collectors through stand-ins for the line coils.

The power rises when hot because the bias is PTAT. The transconductance of
a bipolar device is Ic/VT, and VT is proportional to absolute temperature.
IREF rises with absolute temperature, and the cells copy it by device
ratio, so Ic/VT and with it gm stay constant while the current rises. From
-40 to 105 C the absolute temperature rises by a factor of 1.62, and cell
A's current by 1.56 at the slow corners and 1.59 at the fast ones. Over the
same span \|Y21\| moves by 0.3 % at the slow corners and 1.2 % at the fast
ones. The fast corners also run at 1.47 V. The power is therefore 22.38 mW
at slow_hot and 27.96 mW at fast_hot, above 21 mW, which the limit at tt
allows.

8. Gain-cell model
------------------

8.1 Model
~~~~~~~~~

``veriloga/brand_cell.va`` is a behavioural model of one gain cell for
system simulation. It is compiled with OpenVAF (``make model`` writes
``build/brand_cell.osdi``) and has the pins b, c, e and s, which take the
places of IN, OUT, VE and VSS of a cell. VB has no counterpart, because the
model carries no bias, and its voltages are changes from the bias point.
The equations are those of a hybrid-pi cell with its pads:

- i(b, bi) = v(b, bi) / rb
- ic(v) = gm v + gm2 v² + gm3 v³, with v = v(bi, e)
- i(bi, e) = v / rpi + gpi2 v² + gpi3 v³ + d/dt [tauf ic(v) + (Cpi - tauf gm) v]
- i(bi, c) = d/dt [Cmu u + cmu1 u² / 2], with u = v(bi, c) + vce
- v(x) + tau dv(x)/dt = v
- i(c, e) = ic(v(x)) + go (v(c, e) - vce)
- each pad: a plate cin (co) to s behind rin and lin (ro and lo) from b (c)

The base charge is tauf times the collector current plus the rest of Cpi,
so the small-signal Cpi is kept while the charge follows the current. Cmu
rises by cmu1 for each volt that the base rises against the collector.

Every parameter is an instance parameter, so one compiled model serves both
cells at every corner. The model holds no noise source and no
temperature, and it uses no event or delay function. In ngspice it is
loaded with ``osdi build/brand_cell.osdi`` in the .spiceinit and placed as
below, here with cell A's parameters at tt from Section 8.2. The model
bench writes such a view of each cell in its run folder
(``model/cells.spice``).

::

   .model brand_cell_model brand_cell
   .subckt brand_cell_a IN OUT VB VE VSS
   NCELL IN OUT VE VSS brand_cell_model rb=3.67 rpi=1045 cpi=47.5f cin=148.1f
   + rin=1.03 lin=2.86p cmu=18.67f gm=0.1208 tau=0.470p go=31.1u
   + co=156.2f ro=0.39 lo=4.91p gm2=0.577 gm3=-1.308
   + gpi2=0.00153 gpi3=-0.00346 tauf=0.202p cmu1=1.39f vce=1.4
   .ends brand_cell_a

8.2 Fit
~~~~~~~

The model bench of ``signoff/brand.toml`` fits both cells at each corner
from the extracted blocks of the same run. Each cell is biased as in the
amplifier, with VB from the bias block at code 2 and the collector at VDD.
Its two-port from 5 to 60 GHz is taken twice, once with VE grounded and
once with VE through the 3 pH emitter return and its 4 ohm damping, and
all linear parameters are fitted to both by least squares. The second
condition separates the pad capacitance cin from the device's Cpi. The
nonlinear terms come from two sweeps that go down, up and down again, fast
against the units' thermal time constant of about 5 ns, so they give the
isothermal slopes that an RF signal sees (BRAND design notes, Section 8.1).
The base sweep, read within 15 mV of the bias point, gives gm2, gm3, gpi2,
gpi3 and tauf. The charging current changes sign with the pass and the
static current does not, which tells them apart. The collector sweep,
read within 50 mV, gives cmu1 (BRAND design notes, Section 8.10). The fitted parameters are listed
below for cell A (signoff run, model, at each corner). The fit error is
the worst \|Y model - Y circuit\| of an entry over that entry's RMS
magnitude, over both conditions.

==========  ======  ======  =========  ========  =========  ========
Cell A      Unit    tt      slow_cold  slow_hot  fast_cold  fast_hot
==========  ======  ======  =========  ========  =========  ========
rb          ohm     3.67    3.98       4.92      2.67       3.53
rpi         ohm     1045    1451       752       1161       729
Cpi         fF      47.5    47.0       55.4      39.7       45.5
cin         fF      148.1   155.7      161.0     136.3      142.1
rin         ohm     1.03    0.90       1.21      0.85       1.13
lin         pH      2.86    3.41       2.34      3.18       2.34
Cmu         fF      18.67   20.14      20.50     16.96      17.22
gm          mS      120.8   105.6      106.3     140.2      138.5
tau         ps      0.470   0.516      0.625     0.339      0.405
go          mS      0.031   0.025      0.040     0.025      0.056
co          fF      156.2   168.4      169.1     143.6      143.3
ro          ohm     0.39    0.40       0.41      0.37       0.36
lo          pH      4.91    5.21       5.09      4.60       4.67
gm2         mA/V²   577     532        381       947        619
gm3         mA/V³   -1308   -2170      -707      -2472      -533
gpi2        mA/V²   1.52    1.27       3.37      0.72       1.85
gpi3        mA/V³   -3.45   -5.19      -6.25     -1.87      -1.60
tauf        ps      0.199   0.150      0.266     0.148      0.231
cmu1        fF/V    1.39    1.50       2.05      1.00       1.34
Ic          mA      6.50    4.83       7.56      5.46       8.72
Fit error   \%      2.30    2.09       2.70      3.18       3.00
==========  ======  ======  =========  ========  =========  ========

Cell B, of nine units, is fitted alike.

==========  ======  ======  =========  ========  =========  ========
Cell B      Unit    tt      slow_cold  slow_hot  fast_cold  fast_hot
==========  ======  ======  =========  ========  =========  ========
rb          ohm     4.56    4.74       5.87      3.61       4.95
rpi         ohm     1159    1613       834       1285       806
Cpi         fF      36.9    38.5       45.5      27.3       29.8
cin         fF      154.3   160.4      165.8     144.9      152.9
rin         ohm     0.96    0.84       1.12      0.80       1.05
lin         pH      2.93    3.60       2.60      2.97       2.13
Cmu         fF      16.81   18.14      18.47     15.26      15.51
gm          mS      109.1   95.2       95.8      127.3      125.4
tau         ps      0.465   0.512      0.621     0.332      0.400
go          mS      0.033   0.028      0.041     0.026      0.053
co          fF      119.3   128.9      129.0     109.7      108.2
ro          ohm     0.36    0.41       0.40      0.32       0.25
lo          pH      3.58    3.74       3.80      3.26       3.89
gm2         mA/V²   520     479        343       853        559
gm3         mA/V³   -1179   -1954      -637      -2228      -483
gpi2        mA/V²   1.48    0.83       2.72      0.87       1.90
gpi3        mA/V³   -3.36   -3.38      -5.04     -2.28      -1.64
tauf        ps      0.200   0.147      0.263     0.149      0.232
cmu1        fF/V    1.25    1.35       1.84      0.90       1.21
Ic          mA      5.85    4.35       6.80      4.91       7.85
Fit error   \%      2.33    2.20       2.84      3.53       3.00
==========  ======  ======  =========  ========  =========  ========

The collector current Ic is that of the bias point. The fitted gm of cell
B over cell A's is 0.901 to 0.908 at every corner, against nine units over
ten, and the project row ``model_gm_ratio`` holds it within 0.88 to 0.92.
vce of each instance is set to VDD of its corner.

8.3 Agreement with the circuit and IIP3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model amplifier is the top level of Section 2 with the model in place
of both cells and every passive kept, the extracted terminations included.
Its bias block is a dummy, since the model cells draw no bias. The bench
runs S21 of the model amplifier and of the extracted circuit in the same
command. The two-tone test drives the model amplifier with 25.5 and
26.5 GHz from 50 ohm into 50 ohm, so that both third-order products (24.5
and 27.5 GHz) fall in band. IIP3 is taken at -30 dBm a tone from the
stronger product, and the slopes of the fundamental and the product are
checked between -40 and -30 dBm. The figures are listed below (signoff run,
model, at each corner).

====================================  ========  ======  =========  ========  =========  ========  =====
Parameter                             Limit     tt      slow_cold  slow_hot  fast_cold  fast_hot  Unit
====================================  ========  ======  =========  ========  =========  ========  =====
S21 at 26 GHz, extracted circuit                11.01   10.47      9.81      12.22      11.49     dB
S21 at 26 GHz, model amplifier                  11.05   10.49      9.81      12.33      11.57     dB
Model S21 against the circuit         ≤ 1       0.035   0.020      0.005     0.101      0.079     dB
Largest difference, 22 to 29 GHz                0.13    0.12       0.15      0.22       0.20      dB
IIP3 at 26 GHz (stretch)              ≥ -10     0.76    -1.23      3.70      -2.92      2.73      dBm
Third-order products at -30 dBm                 -61.5   -57.5      -67.4     -54.2      -65.5     dBc
Slope of the products                           3.032   3.010      3.079     3.005      3.060     dB/dB
====================================  ========  ======  =========  ========  =========  ========  =====

The slope of the fundamental lies within 0.997 to 0.999 dB/dB. IIP3 is
lowest at the fast corners, where gm3 is largest, and highest when hot.

.. figure:: plots/model_s21.png

   Figure 6. S21 in band of the extracted circuit and of the model
   amplifier at the five corners (signoff run, model).

The same two-tone test was run on the extracted circuit, after the bias has
settled as in the function bench, with reltol 1e-6, vntol 1e-9, 0.2 ps
steps and two successive windows of four beat periods, whose IIP3 must
agree within 0.2 dB (make iip3-circuit, extracted, recorded in
``doc/results/iip3_circuit.txt``). Its figures are listed below beside the
model's, which the same target takes from the model bench.

==========  ==============  ==============  ===========  =================  ===========
Corner      IIP3, window 1  IIP3, window 2  IIP3, model  Slope of products  Model error
==========  ==============  ==============  ===========  =================  ===========
tt          0.99 dBm        0.98 dBm        0.76 dBm     2.97 dB/dB         -0.22 dB
slow_cold   -0.93 dBm       -0.93 dBm       -1.22 dBm    2.96 dB/dB         -0.29 dB
slow_hot    4.04 dBm        3.91 dBm        3.70 dBm     2.94 dB/dB         -0.20 dB
fast_cold   -2.66 dBm       -2.66 dBm       -2.91 dBm    2.90 dB/dB         -0.25 dB
fast_hot    3.19 dBm        3.19 dBm        2.74 dBm     2.98 dB/dB         -0.45 dB
==========  ==============  ==============  ===========  =================  ===========

The two windows agree within 0.13 dB at every corner. The model's IIP3
lies 0.20 to 0.45 dB below the circuit's, so it is slightly pessimistic,
which is within the 1 dB aimed at. The largest error is at fast_hot, where
the products are weakest (65 dB under the tones). Its cause was not
separated.

8.4 Compression and IIP3 across the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-records`` runs the model amplifier with one tone at 26 GHz,
raised in 1 dB steps until the gain has fallen by 1 dB, and the two-tone
test at centres from 22 to 29 GHz, with tones 0.5 GHz either side of each
centre at -30 dBm. Its results are recorded in
``doc/results/model_records.txt`` and listed below (make model-records,
model, at four corners).

==================================  ======  =========  ========  =========  =====
Parameter                           tt      slow_cold  slow_hot  fast_cold  Unit
==================================  ======  =========  ========  =========  =====
Small-signal gain at 26 GHz         11.04   10.48      9.81      12.32      dB
Input 1 dB compression              -10.03  -11.63     -8.80     -12.20     dBm
Output 1 dB compression             0.01    -2.16      0.01      -0.88      dBm
IIP3, centre 22 GHz                 -1.82   -3.97      0.93      -4.32      dBm
IIP3, centre 23 GHz                 -1.83   -3.91      1.14      -4.41      dBm
IIP3, centre 24 GHz                 -1.44   -3.18      2.12      -4.50      dBm
IIP3, centre 25 GHz                 -0.39   -1.98      3.28      -3.98      dBm
IIP3, centre 26 GHz                 0.76    -1.22      3.70      -2.91      dBm
IIP3, centre 27 GHz                 0.88    -1.75      3.41      -1.80      dBm
IIP3, centre 28 GHz                 0.30    -1.89      2.85      -1.81      dBm
IIP3, centre 29 GHz                 0.02    -2.69      2.47      -2.63      dBm
==================================  ======  =========  ========  =========  =====

fast_hot is not recorded. Its compression run stops with a time step too
small at -8 dBm, before the gain has fallen by 1 dB. With the fitted cubic
of that corner the slope of the collector current turns negative below
about -0.10 V of internal base swing, and the base charge's slope below
about -0.15 V, which no real device has (a hand evaluation of the fitted
polynomials). The least IIP3 across the band is -4.50 dBm (fast_cold,
centre 24 GHz). The input compression point lies 9.3 to 12.5 dB below
IIP3 at 26 GHz, against the 9.6 dB of a pure cubic, since the base current
and base charge bend the gain as well. The model is fitted within
15 mV of the bias point, and beyond its compression point it is not meant
for large signals (BRAND design notes, Section 8.6).

8.5 What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model leaves out the bias and its settling, the supply, self-heating,
noise, terms of the nonlinearity beyond the cube (beyond the square for
Cmu), the charge of the base-emitter junction apart from what Cpi holds at
the bias point, and any frequency outside 5 to 60 GHz, where it was not
fitted. Its parameters
hold at the corner they were fitted at, with trim code 2.

9. Changes from the canonical design
------------------------------------

The canonical band-pass distributed amplifier is that of Section II of "A
Compact 77% Fractional Bandwidth CMOS Band-Pass Distributed Amplifier With
Mirror-Symmetric Norton Transforms" (IEEE Journal of Solid-State Circuits,
2015). BRAND keeps its principle and changes the parts below. The values
of single kit devices quoted in this section (the rppd resistors and the
C2' plates) come from one ngspice deck of the kit's models alone at tt,
run while this datasheet was written and not kept.

9.1 Dual Norton lines
~~~~~~~~~~~~~~~~~~~~~

Each line is the mirror-symmetric dual Norton form (N = 2) of the canonical
filter, after Section III of the same paper. The series L2 of the canonical
form is split and passed through a 1:2 and a 2:1 transform, whose
transformers cancel, so only coils and capacitors remain. The element values
are listed below. The canonical and Norton values are those that
``python3 -m brand.synth`` prints (g = 1, 2, 1, 1, 20 to 32 GHz, 50 ohm).
The tuned values are those of the top level.

=========================  ==========  =========  ============  ==============
Element                    Canonical   Norton     Base line     Collector line
=========================  ==========  =========  ============  ==============
C1, C3, shunt at the ends  265.26 fF   265.26 fF  see 9.3       see 9.3
L1, L3, shunt at the ends  149.21 pH   none       none          none
L2, series                 1326.29 pH  none       none          none
C2, series                 29.84 fF    none       none          none
LS, series at each end     none        74.60 pH   71.8 pH       76.3 pH
LP, shunt leg of each T    none        74.60 pH   102.6 pH      109.3 pH
LX, series link, two       none        128.48 pH  149.6 pH      125.6 pH
C2', series at the centre  none        119.37 fF  130.7 fF      137.8 fF
Inductance of one line     1624.71 pH  555.38 pH  648.0 pH      622.4 pH
Largest coil               1326.29 pH  128.48 pH  149.6 pH      125.6 pH
=========================  ==========  =========  ============  ==============

The inductance of one line is L1 + L2 + L3 in the canonical form and
2 (LS + LP + LX) in the Norton form. The tuned C2' are cap_rfcmim plates of
9.08 and 9.31 um, and their values are the effective series capacitance at
25.3 GHz in an AC run of the PDK model alone at tt. The Norton form takes
66 % of the inductance out of each line and makes the largest coil 10.3
times smaller. After tuning, the lines hold 60 % (base) and 62 % (collector)
less inductance than the canonical form. Each LP is longer than its Norton
value because its RF ground is still capacitive at 25.3 GHz. The other
values moved in the tuning over the five corners and six crossings at once,
with the drawn blocks extracted (BRAND design notes, Section 7.7).

9.2 Terminations
~~~~~~~~~~~~~~~~

The paper selects Rt1 so that it gives 50 ohm in parallel with the input
resistance of cell B, and treats Rt2 with the output resistance of cell A
alike (Section IV). BRAND takes for that resistance each cell's own loss,
which is rb with Cpi at the input and the output conductance at the output.
The real part seen in circuit is mostly feedback conductance through Cmu,
so a termination sized on it would be wrong. At tt, cell B's own input loss is 469 ohm and cell A's own output
resistance is 1.69 kohm, which call for 56.0 and 51.5 ohm (make cell-y21,
extracted, tt).

Rt2 is 61 ohm (two rppd bars of 10 x 4.45 um, 61.3 ohm in a DC run of the
PDK model alone at tt), about 59 ohm with cell A's output in parallel. It
sits 10 % above the 56 ohm that the match asks for, because the bcs sheet
resistance of both terminations otherwise took slow HBTs at 105 C below
8 dB over mismatch (BRAND design notes, Section 7.13). Rt1
was first sized in the same way and then raised to 74 ohm (two
bars of 10 x 5.415 um, 73.8 ohm in the same DC run) in the tuning over
corners and crossings. Near the centre of the band its noise current
reaches both cells in phase. Its 10 % resistor spread also moves cell B's
share of the gain by about 0.7 dB (a hand estimate, BRAND design notes,
Section 7.3). S11 stays at -9.39 dB or better at every corner (signoff
run, extracted, slow_hot) and at -8.89 dB or better at every crossing (make
crossings, extracted, fastdev_slowpass_hot).

9.3 Padded cells
~~~~~~~~~~~~~~~~

Each cell carries a cap_rfcmim pad at IN and at OUT, returned to VSS, which
makes up the end capacitance C1 of its lines. The pads are sized from the
cell's capacitance in circuit at 26 GHz, with the collector loaded by the
line (25 ohm), so the Miller part is included. A pad sized from the
short-circuit input capacitance alone would leave C1 17 % high and S11
near -7.6 dB (BRAND design review, finding DR-3). Extraction added 33.5 and
28.7 fF at cell A's input and output and 31.5 and 26.9 fF at cell B's, and
the pads were then re-sized with the extracted blocks in place. The plates
are 8.295 and 8.765 um in cell A and 8.430 and 7.445 um in cell B. The
capacitances in circuit with their pads are listed below (make cell-y21,
extracted, tt). Each drawn cell holds them within 3 % in its own
configuration.

=======  ===================  ====================
Cell     Input (base line)    Output (collector)
=======  ===================  ====================
A        240.1 fF (a1)        209.5 fF (a2)
B        234.0 fF (b1)        165.1 fF (b2)
=======  ===================  ====================

9.4 Output damping
~~~~~~~~~~~~~~~~~~

RFOUT carries a series rppd Rs ahead of its DC block and a shunt rppd Rp
to VSS after it. Rs is 100 x 0.5 um (2.0 ohm) and Rp is 1 x 1.4 um
(430 ohm), in a DC run of the PDK model alone at tt. Where the product
S12 S21 is small, mu falls to 1/\|S22\|. Below the band the shunt coils, and
above it the pads, leave RFOUT almost purely reactive, so mu would approach
1 with lossless parts. Rs and Rp keep RFOUT lossy there. They cost 0.87 dB
of S21 at tt and lift mu from 1.02 to 1.20 (``signoff sim sparam`` at tt on
the first-stage schematic, on copies with both deleted, BRAND design notes,
Section 1.4). Rs was first 5.8 ohm and Rp 700 ohm. Rs costs gain at every
frequency, and Rp mostly below the band, so most of the damping was later
moved into Rp, which gave 0.24 dB at the worst crossing and raised mu at
the stability crossing (BRAND design notes, Section 7.13). The least mu is
1.161 at the corners (signoff run, extracted, slow_hot) and 1.087 at the
stability crossing (signoff run of the crossings, extracted,
fastdev_slowpass_cold).

9.5 Emitter returns and their damping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cell's emitter return VE reaches VSS through 3 pH in the top level.
This is the drawn emitter plane (2.0 pH in cell A and 1.7 pH in cell B, as
the layout script estimates them) and a strap to the VSS grid. The plane
runs along the row and is fed from its middle, and the pads return to VSS
apart, because 10 pH in a return fed from one end would cost about 1.1 dB
of S21 (BRAND design review, finding DR-20). The emitter inductance adds a
real part to the cell's input that damps the Cmu loop. Before the damping
below, mu at the stability crossing was 0.822 with no return and 1.100
with 3 pH (BRAND design notes, Section 7.4). The return costs S21 0.47 dB at tt and 0.55 dB at
slow_hot (BRAND design notes, Section 7.5).

Each return resonates with the capacitance of its plane near 230 GHz.
Above that the cell sees a capacitive emitter, whose negative input
resistance made the amplifier oscillate at fast_cold. A 4 ohm rppd
(50 x 0.5 um) across each return damps it and costs under 0.1 dB in band.
The least mu from 80 to 400 GHz is then 1.125 (signoff run, extracted,
fast_hot). With the damping deleted, the same row reads -1.32 (signoff
run, extracted, fast_hot, planted fault ``no_emitter_damping``).

9.6 Bias by device ratio
~~~~~~~~~~~~~~~~~~~~~~~~

The first bias was a resistor-set npn13G2 mirror with an emitter-resistor
trim, whose reference ran at a fifth of the cells' current density. About 42 mV of Vbe difference then
stood across the ballast and trim resistors, so the cell current followed
their sheet resistance. Slow devices with fast passives at 105 C gave
6.47 dB of S21 on the schematic (BRAND design review, finding DR-13). The
reference is now two units identical to a cell unit, with the same 5 ohm
ballast and at the same unit current, so the cells follow it by device
ratio. IREF is too small to feed two units at that density, so the hv MOS
mirror of Section 6 scales it, with the trim as switched fingers. The
resistor corner alone now moves the code-2 current of either cell by at
most 0.98 % (BRAND design notes, Section 5.1).

9.7 Arrays of Nx 1 units
~~~~~~~~~~~~~~~~~~~~~~~~

Each cell is a row of npn13G2 Nx 1 instances, each with its own ballast,
for three reasons.

- Mismatch. The model draws one area factor of 10 % sigma for each
  instance, whatever its Nx. A cell of one Nx 10 instance spread S21 by
  0.39 dB sigma at tt (fifty seeds on the first-stage schematic, BRAND
  design review, finding DR-14). A row of instances averages the cell's own draw,
  and 200 seeds now give 0.30 dB sigma (make mismatch, extracted, tt).
- DRC. The kit's npn13G2 PCell draws multi-emitter devices that its DRC
  deck refuses, and the fixed cell of the kit is Nx 1. The schematic is
  therefore the array that is drawn, one instance a unit.
- Cmu feedback. The base-collector capacitance, about 1.7 fF a unit,
  closes a loop through both lines that sets mu at the band edges. A cell
  of Nx 16 gave mu 0.88 in the worked case of the BRAND design review
  (finding DR-2), so the rows stay at ten and nine units.

Cell A is the larger, because its base resistance is the first noise after
the 50 ohm source (BRAND design notes, Section 4.1). The paper uses a cascode for cell B (Section IV). BRAND
uses common-emitter cells, because a cascode would not fit the supply when
cold.

10. What is not modelled
------------------------

The figures of this datasheet leave out the effects below.

- The coils are lumped models, an inductance with a fixed series
  resistance that gives a Q of 15 at 25.3 GHz. Their layout, coupling,
  self-capacitance and substrate loss are not modelled, because the kit
  has no inductor model.
- The top level is not drawn. The coils, C2', the DC blocks, the base-line
  RF grounds, the damping resistors, the decoupling and the emitter-return
  straps are SPICE elements with no wiring between them.
- Extraction is capacitance only. Wiring inductance and resistance inside
  the drawn blocks are not modelled, beyond the estimated 3 pH of each
  emitter return. The amplifier runs extract the bias block with
  capacitance only as well, with the MOS fingers that share their nets
  joined into one device each, which changes no figure at tt by more than
  0.1 % (design notes 3.8). Its own configuration holds its current with
  resistance extracted and every finger apart.
- The rppd bodies are counted twice in the extracted netlists, about
  1.5 fF of the 12 fF at a termination's IN, and this is left as extracted.
- No ESD protection is drawn or modelled on any pin.
- The bond and package are modelled only as the 0.3 nH and 0.05 ohm of the
  supply feed. The RF ports are ideal 50 ohm ports at the pins, and VSS is
  ideal.
- Noise comes from ``.noise``. The devices are silent in the transient
  runs.
- The thermal stability of a unit rests on a hand estimate of its thermal
  loop gain, about 0.5 at 5 ohm of ballast.
- Every run of the S-parameter bench prints once that the kit's
  temperature limiting function received NaN. Its source was not found.
- The S21 spread at slow_hot is a third of that at tt because the gain
  at 105 C follows the cell current weakly (2 % more current gives
  0.05 dB at the worst crossing), and nearly all of the spread is the
  reference's common draw on the current (BRAND design notes,
  Section 7.13). This was shown at the worst crossing, not at slow_hot.

No row is unmet at the five corners or at the eight crossings in the runs
cited here, and the model rows are met at every corner.

11. Power-down
--------------

11.1 Pin EN and its states
~~~~~~~~~~~~~~~~~~~~~~~~~~

EN is a static CMOS input, high for on. It drives two hv CMOS inverters in
series inside brand_bias, so every switch sees a full-swing enable whatever
the edge at the pin. A weak pull-down (hv NMOS 1/20 um, about 1 uA at VDD)
and 0.5 pF to VSS make an open EN read off, also while the supply ramps.
The levels are listed below.

=====  ================  ============================================
EN     Level             State
=====  ================  ============================================
high   0.7 VDD to VDD    on, every figure of Section 4
low    0 to 0.3 VDD      power-down
open                     power-down, also during the supply ramp
=====  ================  ============================================

In power-down every bias net is held at a defined level, as listed below.
The source switches of the NMOS mirror stay gated by VDD, because an
enable at their gates would enter the trim's finger ratio.

==================================  ===================  ===========================================
Net                                 On                   Power-down
==================================  ===================  ===========================================
IREF pin to the NMOS mirror's gate  joined by the PMOS   the switch is open at any pin voltage up to
                                    series switch        3.3 V, so the pin draws nothing, and a clamp
                                                         holds the gate net at VSS, so no trim finger
                                                         conducts at any code
Switch gate SWG                     held at VSS by M20   tied to the pin through 1.2 Mohm
PGATE                               PMOS diode voltage   pulled to VDD, so the output PMOS is off
VB                                  reference voltage    pulled to VSS, which discharges the reference
                                                         and, through each rhigh feed, both cell bases
TRIM1, TRIM0 when open              pulled to VDD and    pulls off, each pin keeps its charge
                                    VSS, code 2
==================================  ===================  ===========================================

The series switch is a PMOS of 200 um in an n-well of its own on the pin,
since no NMOS passes the mirror's gate net at the slow corners when cold.
It drops about 0.1 V, which is included in the pin's headroom of Section 3.
Its gate circuit is drawn below.

::

    IREF pin ----+---------------+
                 |               |
           R8..R15 rhigh      M16 PMOS 200/0.4, well on IREF
           1.2 Mohm              |
                 |               +---- NGATE (mirror diode M1)
    SWG ---------+---- gate M16  |
                 |               M17 NMOS 16/0.45 to VSS, gate ENB
           M20 NMOS 2/0.45
           gate ENON, to VSS

With EN high, M20 holds SWG within a few mV of VSS, so the switch closes
at once even when the pin starts at 3.3 V, and the resistor takes 0.12 to
0.19 % of the pin current (Section 11.2). With EN low, SWG follows the pin,
so the switch has no gate drive whatever the source does: disabled, left on
from VDD, or left on from a 3.3 V domain. With the switch open the pin
rises to the compliance of the source, which may be anything from 0 to
3.3 V, the hv devices' rating, which M16 then carries from the pin to the
clamped gate net. The source must saturate there, as a PMOS source does.
The benches' reference does so (its current law times a tanh of its
headroom over 50 mV).

11.2 Off current, isolation and threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power-down figures are listed below (signoff run, extracted, at each
corner). The off current is that of VDD and of the IREF pin, or of the
reference source's own supply when it is left on, read from a transient
after the currents have settled, at trim codes 0 and 3. Isolation is the
greatest S21 from 22 to 29 GHz with EN low. The threshold rows give the
current of both cells with EN at 0.3 VDD and at 0.7 VDD against EN at
VDD, at trim codes 0 and 3. The entry runs from EN falling through VDD/2
until the VDD and reference currents together stay under 10 uA, with the
reference on VDD and the amplifier in operation before.

===========================================  ===========  =======  =========  ========  =========  ========  =====
Parameter                                    Limit        tt       slow_cold  slow_hot  fast_cold  fast_hot  Unit
===========================================  ===========  =======  =========  ========  =========  ========  =====
Off current, reference disabled              ≤ 1 (tt),    0.0015   0.0014     0.0057    0.0016     0.023     uA
                                             ≤ 10
Off current, reference on VDD                ≤ 10         0.0015   0.0014     0.0057    0.0016     0.023     uA
Off current, reference on 3.3 V, code 3      ≤ 10         0.0015   0.0014     0.0060    0.0016     0.025     uA
Off current, EN open, reference on, code 2   ≤ 10         0.0015   0.0014     0.0057    0.0016     0.023     uA
Entry into power-down, code 3                ≤ 1000       189      194        244       154        179       ns
Isolation, greatest S21 from 22 to 29 GHz    ≤ -15        -17.74   -16.62     -16.56    -19.27     -19.23    dB
Cell current at EN = 0.3 VDD                 ≤ 1          <1e-5    <1e-5      <1e-5     <1e-5      <1e-5     \%
Cell current at EN = 0.7 VDD                 0.99-1.01    1.000    1.000      1.000     1.000      1.000
Switch gate resistor's share of IREF         ≤ 0.5        0.139    0.130      0.116     0.188      0.167     \%
Wake-up to within 1 dB                       ≤ 150        46.5     69.7       40.6      50.2       30.9      ns
Final gain, second wake-up against first     ≤ 0.1        0.0001   0.0001     0.0001    0.0001     0.0001    dB
Power-up, reference on 3.3 V, cell current   ≤ 1          0.0000   0.0001     0.0003    0.0000     0.0000    \%
Wake-up, reference on 3.3 V                  ≤ 150        45.8     \-         \-        \-         \-        ns
===========================================  ===========  =======  =========  ========  =========  ========  =====

All rows are the project's own. The entry limit is the slowest time
constant of the switch's gate, about 1.7 Mohm of rhigh at its high corner
and -40 C into 0.5 pF, rounded up. The switch opens once SWG is within a
threshold of the pin, after about a third of that. Until it opens, the
reference's current flows through the clamp M17 to VSS, which holds the
mirror's gate net at 0.4 V at most, so the cells draw under 35 nA 50 ns
after EN falls (hand runs on the schematic, BRAND design notes, Section
9.11). EN low for less than the entry time therefore turns the cells
off, but not yet the reference's current. The isolation falls at 29 GHz at
every corner, where about 35 fF of Cmu couples the two lines with the
cells off. At 0.7 VDD the cell current equals its value at VDD to the
seven digits printed, and at 0.3 VDD it is under 3e-6 % of it. The power-up row ramps VDD
over 100 ns with EN tied to it through 1 kohm while the 3.3 V domain has
been up for 5 us, and compares the cell current 8 us in with that of the
same ramp with the reference on VDD. Both references there have no
parallel resistance, so both give the same current into the pin. At the
eight crossings the same figures hold (Section 4.3), the wake-up is
76.1 ns at the crossing of slow MOS with fast HBTs at -40 C, and the entry
0.30 us with fast devices and slow passives at 105 C (signoff run of the
crossings, extracted).

11.3 Wake-up
~~~~~~~~~~~~

The wake-up bench settles the supply with EN low, then drives EN through
1 kohm with a 100 ps edge while a -30 dBm 26 GHz tone runs from 50 ohm into
50 ohm throughout. The gain is read from the tone's envelope over
successive 1 ns windows. The wake-up time runs from EN crossing VDD/2 until
the gain stays within 1 dB of its final value, which is taken at the end of
a 170 ns on-interval once it has moved by under 0.1 dB over its last 20 ns.
After 50 ns of power-down a second wake-up follows, and its final gain must
agree with the first within 0.1 dB. The slower of the two wake-ups is the
row. The bench runs at 4 ps steps, so its final gains read up to 0.18 dB
above the function bench's (slow_hot), alike in both wake-ups.

.. figure:: plots/wake.png

   Figure 7. Gain of a -30 dBm 26 GHz tone against time after EN rises, at
   tt, slow_cold and fast_hot (signoff run, extracted, first wake-up).

The wake-up has three steps. The NMOS mirror's gate net charges from IREF,
PGATE slews down from VDD as the mirror's outputs restart, and each cell
base then charges from VB through its rhigh feed. The first two give the
dead time of 20 to 45 ns before the gain rises, longest at slow_cold, where
IREF is 0.39 mA. The wake-up is 30.9 to 69.7 ns over the corners against
the 150 ns of its row. The cells' current overshoots its final value by
7.5 % (slow_hot) to 19.1 % (fast_cold) on the way (wake bench, signoff
run, extracted, first wake-up). The bench confirms a wake-up up to about
110 ns, since a slower one leaves the gain unsettled at the end of its
on-interval, and the reading then fails rather than reports.

11.4 Reference on a 3.3 V domain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A PTAT source on the 3.3 V domain may stay on through power-down. Its pin
then stands at 3.3 V and SWG beside it, and the off current is 0.025 uA at
most (Section 11.2). The wake-up bench with ``ref_high = 1`` runs the
reference from 3.3 V, powers down for 5 us before each wake-up so that the
pin and SWG have settled at 3.3 V, and otherwise reads as in Section 11.3.
Its figures are listed below beside those with the reference on VDD (make
wake-high, recorded in ``doc/results/wake_high.txt``, and the signoff run,
both extracted). The row at tt is held in CI.

==========================================  ===========  =======  =========  ========  =====
Figure                                      Reference    tt       slow_cold  fast_hot  Unit
==========================================  ===========  =======  =========  ========  =====
Wake-up to within 1 dB, slower of two       on 3.3 V     45.8     67.9       30.8      ns
                                            on VDD       46.5     69.7       30.9      ns
Cell current overshoot, first wake-up       on 3.3 V     11.3     12.0       10.5      \%
                                            on VDD       11.9     12.9       10.9      \%
Final gain, first wake-up                   on 3.3 V     11.23    10.91      11.49     dB
                                            on VDD       11.02    10.63      11.34     dB
Final gain, second wake-up against first    on 3.3 V     0.0020   0.0010     0.0013    dB
==========================================  ===========  =======  =========  ========  =====

The wake-up is 0.1 to 1.8 ns shorter than with the reference on VDD, so
M20 closes the switch within the time that the enable already takes. The
final gain reads 0.15 to 0.28 dB
higher because the benches' reference keeps its 50 kohm in parallel to its
own supply, which from 3.3 V gives about 8 % more pin current. The tone of
this bench starts 2 ns before each wake-up and is off through each 5 us
power-down.

11.5 Open trim pins
~~~~~~~~~~~~~~~~~~~

Each trim pin has a weak pull that copies the mirror's own current: a PMOS
of 0.5/8 um from VDD on TRIM1, with its gate on PGATE, and an NMOS of
0.5/30 um to VSS on TRIM0, with its gate on NGATE. Open pins therefore read
code 2, and a pin driven against its pull draws 0.027 to 0.057 uA (trim
bench, signoff run, extracted, at each corner). Both pulls are off in
power-down, where no finger conducts at any code, so the off current is the
same at codes 0 and 3 (Section 11.2). The figures are listed below.

===========================================  ===========  =======  =========  ========  =========  ========  =====
Parameter                                    Limit        tt       slow_cold  slow_hot  fast_cold  fast_hot  Unit
===========================================  ===========  =======  =========  ========  =========  ========  =====
Cell current, both pins open, against code 2 ≤ 0.5        0.0000   0.0000     0.0000    0.0000     0.0001    \%
Pull current into a drive held against it    ≤ 0.1        0.043    0.035      0.057     0.035      0.056     uA
Settling of open pins after a power-up                    1.21     1.45       1.30      1.90       0.53      us
===========================================  ===========  =======  =========  ========  =========  ========  =====

The settling runs from VDD reaching 90 % of its ramp until the cell current
of an amplifier with both pins open stays within 1 % of code 2 (power-up
bench, signoff run, extracted), since the pulls must first charge the
pins' gate and wiring capacitance. It is a figure, not a row.

12. 60 GHz variant
------------------

12.1 Description
~~~~~~~~~~~~~~~~

brand60_bpda serves the 57 to 64 GHz radar band with the topology, pins,
supply, corners and bias block of the K-band design. Its base and
collector lines are third-order Butterworth band-pass filters for a 48.7 to
76.1 GHz design band, centred at 60.9 GHz, in a dual Norton form whose two
sections have unequal turns ratios: 2 at the port end and 1.92 at the inner
end, where cell B's base with Rt1 and cell A's collector with Rt2 sit at
46 ohm. Cell A is again a row of ten npn13G2 Nx 1 units and cell B a row of
nine, at the reference units' current of 0.65 mA and with the same 5 ohm
ballast, so brand_bias serves both designs unchanged. The coils are lumped
models with Q of 15 at the variant's own centre. The variant is not drawn
yet, so every figure in this section is from ``signoff run
signoff/brand60.toml`` on the schematics ("signoff run, schematic"), with a
2 pH emitter return in each cell as estimated before drawing.

The variant misses its S21 row at tt and at the slow corners, and its noise
figure row at tt and at the hot corners, by the margins of Section 12.3.
The two-cell line at 60 GHz is bounded by two ends of one spread: S21 at
slow_hot, where the wcs HBT at 105 C loses about 3 dB against tt, and the
stability factor at the crossings of fast HBTs with wcs passives at -40 C,
which carry about 6 dB more gain. The budget and the levers tried are in
the design notes, Section 10.

12.2 Leaf blocks
~~~~~~~~~~~~~~~~

The variant's own leaf blocks are xschem schematics. They are listed below.

================  ================  =====================================================
Block             Pins              Contents
================  ================  =====================================================
brand60_cell_a    IN OUT VB VE VSS  ten npn13G2 Nx 1 units with their ballasts, 1.41 kohm
                                    rhigh feed, pads of about 23 fF at IN and 29 fF at OUT
                                    (at 60 GHz, AC runs of the PDK model alone)
brand60_cell_b    IN OUT VB VE VSS  nine units, 1.57 kohm feed, a pad of about 47 fF at
                                    OUT and none at IN
brand60_term_in   IN VSS            Rt1, two rppd bars of 95 ohm in parallel, on four
                                    10 um cap_rfcmim plates
brand60_term_out  IN VDD VSS        Rt2, two rppd bars of 104 ohm in parallel, to VDD
================  ================  =====================================================

12.3 At every corner
~~~~~~~~~~~~~~~~~~~~

The rows of the variant are the project's own and carry the K-band limits
over the 57 to 64 GHz band. Each figure below is from the signoff run,
schematic, at the corner of its column. A figure outside its limit is
marked with an asterisk, and its row stands in ``signoff/pending``.

======================================  =========  ======  =========  ========  =========  ========  =====
Parameter                               Limit      tt      slow_cold  slow_hot  fast_cold  fast_hot  Unit
======================================  =========  ======  =========  ========  =========  ========  =====
S21, least from 57 to 64 GHz            ≥ 8        7.73*   6.96*      4.96*     9.42       8.00      dB
S21 at 60 GHz                                      7.76    7.20       5.54      9.60       8.10      dB
S11, greatest from 57 to 64 GHz         ≤ -8       -13.61  -16.40     -12.04    -13.91     -10.99    dB
S22, greatest from 57 to 64 GHz         ≤ -8       -13.78  -14.67     -16.20    -11.39     -12.41    dB
Rejection at 24 GHz                     ≥ 20       46.22   44.92      43.14     48.57      47.15     dB
Rejection at 120 GHz                    ≥ 20       25.70   26.29      25.37     25.71      24.77     dB
mu, least from 1 to 200 GHz             ≥ 1.05     1.158   1.155      1.149     1.172      1.163
mu, least from 200 to 400 GHz           ≥ 1.05     1.137   1.142      1.138     1.137      1.133
Noise figure at 60 GHz                  ≤ 7        7.10*   6.55       8.75*     6.20       8.01*     dB
Supply power                            ≤ 21       19.97   \-         \-        \-         \-        mW
Transient gain at 60 GHz                ≥ 8        7.76*   7.19*      5.53*     9.59       8.10      dB
Wake-up to within 1 dB                  ≤ 150      28.3    39.3       25.0      32.4       20.7      ns
In-band ripple (stretch)                ≤ 1.5      0.07    0.33       0.68      0.19       0.18      dB
======================================  =========  ======  =========  ========  =========  ========  =====

Rejection is S21 at 60.5 GHz less S21 at 24 or 120 GHz. The least in-band
S21 lies at 64 GHz at tt and the slow corners and at 57 GHz at the fast
corners. The least mu from 1 to 200 GHz falls at 200 GHz, the end of that
sweep, at every corner. The noise figure comes from ``.noise`` with the
source's noise taken at 290 K (design notes Section 3.9). Over fifty
mismatch seeds at tt the least S21 has a mean less three sigma of 7.42 dB
(row s21_mismatch_50, limit 8 dB), and the supply power at tt counts the
reference.

12.4 Crossings
~~~~~~~~~~~~~~

The variant's sparam, noise, power and function benches were run at the
eight crossings of Section 4.3, and ``signoff/brand60_crossings.toml``
holds S21, NF, mu and the transient gain there, and the wake-up at the
crossing of slow MOS with fast HBTs at -40 C. The figures are listed below
(signoff run of that configuration, schematic).

======================  ======  ======  =====  =========
Crossing                S21     NF      mu     Tran gain
======================  ======  ======  =====  =========
fast_hot_low            7.85    8.02    1.163  7.96
slow_cold_high          7.12    6.54    1.155  7.35
slowdev_fastpass_hot    3.74    9.36    1.160  3.96
slowdev_fastpass_cold   5.34    7.42    1.169  5.56
fastdev_slowpass_cold   11.11   5.10    1.104  11.22
fastdev_slowpass_hot    9.58    6.94    1.151  9.76
slowmos_fasthbt_cold    10.85   5.15    1.111  10.96
fastmos_slowhbt_hot     3.90    9.36    1.160  4.12
======================  ======  ======  =====  =========

S21 is the least from 57 to 64 GHz and NF is at 60 GHz, both in dB, and mu
is the least from 1 to 200 GHz. The two crossings of fast HBTs with wcs
passives at -40 C hold mu at 1.10 and 1.11, which set the variant's
terminations (design notes Section 10.6). The wake-up at the crossing of
slow MOS with fast HBTs took 40.4 ns.

12.5 Curves
~~~~~~~~~~~

.. figure:: plots/brand60_sparam_corners.png

   S21, S11 and S22 from 30 to 100 GHz and mu from 1 to 400 GHz at every
   corner, the 57 to 64 GHz band shaded, signoff run, schematic.
