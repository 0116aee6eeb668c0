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
S21, least from 22 to 29 GHz       ≥ 8 dB       8.89 dB     signoff run, extracted, slow_hot
S11, greatest from 22 to 29 GHz    ≤ -8 dB      -10.27 dB   signoff run, extracted, slow_hot
S22, greatest from 22 to 29 GHz    ≤ -8 dB      -12.04 dB   signoff run, extracted, slow_cold
Rejection at 10 GHz                ≥ 20 dB      31.95 dB    signoff run, extracted, slow_hot
Rejection at 50 GHz                ≥ 20 dB      22.69 dB    signoff run, extracted, fast_hot
Noise figure at 26 GHz             ≤ 7 dB       5.45 dB     signoff run, extracted, slow_hot
Stability factor mu, 1 to 80 GHz   ≥ 1.05       1.187       signoff run, extracted, slow_hot
Supply power                       ≤ 21 mW      20.07 mW    signoff run, extracted, tt
Model S21 against the circuit      ≤ 1 dB       0.096 dB    signoff run, model, fast_cold
IIP3 at 26 GHz (stretch)           ≥ -10 dBm    -2.37 dBm   signoff run, model, fast_cold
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

   IREF, TRIM1, TRIM0 --> [brand_bias] --> VB --> rhigh feed into each cell
   VDD: 4.8 pF of decoupling, damped by 8 ohm in series with 17 pF

2.2 Pins of the IP
~~~~~~~~~~~~~~~~~~

The pins of the IP are listed below.

============  ========  =============================================  ===============================
Pin           Type      Function                                       Level
============  ========  =============================================  ===============================
RFIN          input     RF input, 50 ohm                               DC blocked on chip (1.35 pF)
RFOUT         output    RF output, 50 ohm                              DC blocked on chip
IREF          input     reference current into the pin                 0.5 mA at 27 C, PTAT
TRIM1, TRIM0  input     trim code, static CMOS                         0 or VDD, code 2 nominal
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
brand_bias      IREF TRIM1 TRIM0 VB VDD VSS  hv NMOS mirror with the trim fingers, hv PMOS mirror,
                                             two reference units with dummies, 3 pF on VB
brand_term_in   IN VSS                       Rt1, two rppd bars of 148 ohm in parallel, on a
                                             cap_rfcmim RF ground of 1.9 pF
brand_term_out  IN VDD VSS                   Rt2, two rppd bars of 112 ohm in parallel, to VDD
==============  ===========================  =====================================================

The pins of the leaf blocks have the functions below.

=====================  =====================================================================
Pin                    Function
=====================  =====================================================================
IN                     base of a cell's row, or the line end that a termination loads
OUT                    collector of a cell's row
VB                     bias voltage of the reference units, fed into each cell by rhigh
VE                     emitter return of a cell, to VSS in the top level
IREF, TRIM1, TRIM0     the IP pins of the same name
VDD, VSS               supply and ground, VSS also ties the substrate
=====================  =====================================================================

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
IREF pin below VDD               0.44                       V       worst 0.442 V, see below
TRIM1, TRIM0                     0                 VDD      V       static, hv switches
Port impedance, RFIN and RFOUT            50                ohm
===============================  =======  =======  =======  ======  ======================================

The IREF pin sits at least 0.442 V below VDD at every corner (trim bench,
signoff run, extracted, slow_hot), so a PMOS PTAT source fits. The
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
S21, least from 22 to 29 GHz            ≥ 8         10.42   9.97       8.89      11.43      10.92     dB
S21 at 26 GHz                                       10.56   9.99       9.34      11.80      11.07     dB
S11, greatest from 22 to 29 GHz         ≤ -8        -13.23  -10.89     -10.27    -12.77     -12.84    dB
S22, greatest from 22 to 29 GHz         ≤ -8        -13.29  -12.04     -13.87    -14.14     -14.02    dB
Rejection at 10 GHz                     ≥ 20        33.18   32.77      31.95     34.46      33.81     dB
Rejection at 50 GHz                     ≥ 20        24.32   25.97      25.95     22.77      22.69     dB
Rejection below the band (project)      ≥ 15        20.80   21.14      20.54     20.84      20.40     dB
mu, least from 1 to 80 GHz              ≥ 1.05      1.190   1.190      1.187     1.197      1.194
mu, least from 80 to 400 GHz (project)  ≥ 1.05      1.314   1.337      1.330     1.301      1.292
Noise figure at 26 GHz                  ≤ 7         4.51    3.94       5.45      3.98       5.44      dB
Supply power                            ≤ 21        20.07   \-         \-        \-         \-        mW
Transient gain at 26 GHz                ≥ 8         10.55   9.98       9.34      11.78      11.05     dB
In-band ripple, 22 to 29 GHz            ≤ 1.5       0.77    0.56       0.95      0.76       0.68      dB
VDD node impedance, 25.3 GHz (project)  ≤ 2         0.940   0.853      0.853     1.028      1.037     ohm
Worst trim code error (project)         ≤ 2         0.41    0.36       0.87      0.25       0.47      \%
Model S21 against the circuit           ≤ 1         0.030   0.017      0.002     0.096      0.073     dB
IIP3 of the model at 26 GHz (stretch)   ≥ -10       1.46    -0.96      4.45      -2.37      4.07      dBm
gm of cell B over cell A (project)      0.88-0.92   0.903   0.902      0.901     0.908      0.905
======================================  ==========  ======  =========  ========  =========  ========  =====

Rejection is S21 at 25.3 GHz less S21 at 10 or 50 GHz. Rejection below the
band is S21 at 25.3 GHz less the greatest S21 from 1 to 10 GHz, which falls
at 2.7 to 2.8 GHz. The least in-band S21 lies at 22 GHz at tt, slow_cold and
fast_cold, at 29 GHz at slow_hot and at 27 GHz at fast_hot. The least mu
from 1 to 80 GHz falls at 1 GHz at every corner. The noise figure comes from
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
S21, least (dB)  tt        10     \-     \-      \-             9.68   10.87      signoff run, extracted
S21, least (dB)  tt        50     10.43  0.32    9.48           \-     \-         signoff run, extracted
S21, least (dB)  tt        200    10.39  0.30    9.48           9.48   10.88      make mismatch, extracted
S21, least (dB)  slow_hot  200    8.90   0.086   8.64           8.64   9.16       make mismatch, extracted
NF (dB)          tt        200    4.49   0.087   4.75           4.18   4.68       make mismatch, extracted
NF (dB)          slow_hot  200    5.44   0.057   5.61           5.28   5.59       make mismatch, extracted
===============  ========  =====  =====  ======  =============  =====  =========  ==========================

The 3-sigma bound is the mean less three sigma for S21 and the mean plus
three sigma for the noise figure. The ten-seed row holds the least sample
against 8 dB, and the fifty-seed row holds the mean less three sigma
against 8 dB. Its mean and sigma follow from the bounds of 9.48 and
11.39 dB that the run prints. The 200-seed figures are recorded in
``doc/results/mismatch.txt``, and every sample there meets its limit. With the reference units' mismatch off, fifty seeds at tt
give a sigma of 0.23 dB against 0.32 dB with it on (make mismatch,
extracted, tt), so the common draw of the two reference units adds about
0.22 dB of sigma.

4.3 Crossings
~~~~~~~~~~~~~

The shortest bench of each block was run once at every crossing of
Section 3. The figures are listed below, from ``make crossings`` on the
extracted core (``doc/results/crossings.txt``), with the limits of 4.1.

======================  =====  ======  ======  =====  ========  ====  =========  ========
Crossing                S21    S11     S22     mu     mu, high  NF    Tran gain  Trim err
======================  =====  ======  ======  =====  ========  ====  =========  ========
fast_hot_low            10.77  -13.03  -14.05  1.194  1.292     5.46  10.91      0.29
slow_cold_high          10.13  -10.85  -12.03  1.190  1.337     3.93  10.13      0.42
slowdev_fastpass_hot    8.16   -12.88  -13.98  1.194  1.295     6.23  8.21       0.76
slowdev_fastpass_cold   8.89   -14.75  -14.36  1.197  1.303     4.69  8.98       0.26
fastdev_slowpass_cold   12.63  -9.51   -10.45  1.091  1.336     3.14  12.66      0.08
fastdev_slowpass_hot    12.05  -9.99   -11.78  1.187  1.327     4.49  12.05      0.84
slowmos_fasthbt_cold    12.19  -9.32   -10.49  1.106  1.335     3.17  12.38      0.04
fastmos_slowhbt_hot     8.30   -12.79  -13.94  1.194  1.295     6.23  8.35       0.88
======================  =====  ======  ======  =====  ========  ====  =========  ========

S21 is the least from 22 to 29 GHz, S11 and S22 the greatest there, all in
dB. "mu" is the least from 1 to 80 GHz and "mu, high" from 80 to 400 GHz.
NF is at 26 GHz in dB, the transient gain at 26 GHz in dB and the trim error
in %. Rejection at 10 GHz stays at 32.76 dB or more, at 50 GHz at 22.31 dB
or more, and below the band at 19.52 dB or more at every crossing.

The rows that failed at a crossing in the first cut or stand near their
limit there, and mu at the stability crossing, are held by ``signoff run
signoff/crossings.toml`` on the extracted core, which passes. Its worst
figures are S21 8.16 dB, NF 6.23 dB and transient gain 8.21 dB at
slowdev_fastpass_hot, trim error 0.88 % at fastmos_slowhbt_hot and mu 1.091
at fastdev_slowpass_cold. The S21 margin against 8 dB is 0.16 dB at
slowdev_fastpass_hot and 0.30 dB at fastmos_slowhbt_hot. Both combine the lowest transit frequency with the bcs
resistor and capacitor corners.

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
rises, and at slow_hot it reaches 7.08 dB at 22 GHz and 7.83 dB at 29 GHz
(make noise-sweep, extracted, slow_hot). Across 22 to 29 GHz it stays at
6.39 dB or less at the other corners.

.. figure:: plots/mu_frequency.png

   Figure 3. Stability factor mu and the source-side mu' against
   frequency (signoff run, extracted).

Either factor above 1 at every frequency is enough for unconditional
stability, and the specification holds mu. The source-side mu' comes
closer to 1. Its least is 1.012 to 1.018 at 1 GHz, and 1.040 to 1.041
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
slow_hot), against the 2 % limit. Over the crossings it reaches 0.88 %
(make crossings, extracted, fastmos_slowhbt_hot).

The amplifier at each trim code is listed below (make trim-s21, extracted,
tt, recorded in ``doc/results/trim_s21.txt``).

====  ==============  =============  ===========  ===========  ============
Code  S21, least      S21 at 26 GHz  S11, worst   S22, worst   Supply power
====  ==============  =============  ===========  ===========  ============
0     9.48 dB         10.04 dB       -12.24 dB    -13.16 dB    17.04 mW
1     9.98 dB         10.32 dB       -12.74 dB    -13.22 dB    18.56 mW
2     10.42 dB        10.56 dB       -13.23 dB    -13.29 dB    20.07 mW
3     10.74 dB        10.77 dB       -13.39 dB    -13.35 dB    21.57 mW
====  ==============  =============  ===========  ===========  ============

The specification takes every figure at code 2. Code 3 draws 21.57 mW at
tt, above the 21 mW that the power row holds at code 2.

7. Supply power
---------------

The supply power at tt is 20.07 mW at 14.34 mA, with cell A at 6.44 mA and
cell B at 5.80 mA (power bench, signoff run, extracted, tt). The limit of
21 mW holds at tt only. The other corners are listed below from the trim
bench's operating point at code 2, whose supply current includes IREF, the
bias block and both cells, and from the cell bench of ``make cell-y21``.

==========  ======  ======  ========  ======  ======  ========  ========  ===========
Corner      VDD     Temp    IREF      Cell A  Cell B  Supply    Power     Y21, cells
==========  ======  ======  ========  ======  ======  ========  ========  ===========
tt          1.40 V  27 C    0.500 mA  6.51    5.86    14.38 mA  20.13 mW  224.9 mS
slow_cold   1.33 V  -40 C   0.388 mA  4.85    4.36    10.76 mA  14.31 mW  197.9 mS
slow_hot    1.33 V  105 C   0.630 mA  7.58    6.82    16.90 mA  22.47 mW  198.5 mS
fast_cold   1.47 V  -40 C   0.388 mA  5.46    4.92    11.97 mA  17.60 mW  258.4 mS
fast_hot    1.47 V  105 C   0.630 mA  8.70    7.84    19.10 mA  28.08 mW  255.2 mS
==========  ======  ======  ========  ======  ======  ========  ========  ===========

Cell currents are in mA (trim bench, signoff run, extracted, at each
corner). The power is VDD times the supply current. \|Y21\| is that of both
cells together at 26 GHz (make cell-y21, extracted, at each corner,
recorded in ``doc/results/cell_y21.txt``). At tt the trim bench gives
20.13 mW against the 20.07 mW of the power bench, because it feeds the
collectors through stand-ins for the line coils.

The power rises when hot because the bias is PTAT. The transconductance of
a bipolar device is Ic/VT, and VT is proportional to absolute temperature.
IREF rises with absolute temperature, and the cells copy it by device
ratio, so Ic/VT and with it gm stay constant while the current rises. From
-40 to 105 C the absolute temperature rises by a factor of 1.62, and cell
A's current by 1.56 at the slow corners and 1.59 at the fast ones. Over the
same span \|Y21\| moves by 0.3 % at the slow corners and 1.3 % at the fast
ones. The fast corners also run at 1.47 V. The power is therefore 22.47 mW
at slow_hot and 28.08 mW at fast_hot, above 21 mW, which the limit at tt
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
- i(bi, e) = v(bi, e) / rpi + Cpi dv(bi, e)/dt
- i(bi, c) = Cmu dv(bi, c)/dt
- v(x) + tau dv(x)/dt = v(bi, e)
- i(c, e) = gm v(x) + gm2 v(x)² + gm3 v(x)³ + go (v(c, e) - vce)
- each pad: a plate cin (co) to s behind rin and lin (ro and lo) from b (c)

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
   NCELL IN OUT VE VSS brand_cell_model rb=3.67 rpi=1044 cpi=47.5f cin=148.1f
   + rin=1.03 lin=2.86p cmu=18.67f gm=0.121 tau=0.470p go=31.1u co=156.2f
   + ro=0.39 lo=4.91p gm2=0.581 gm3=-1.246 vce=1.4
   .ends brand_cell_a

8.2 Fit
~~~~~~~

The model bench of ``signoff/brand.toml`` fits both cells at each corner
from the extracted blocks of the same run. Each cell is biased as in the
amplifier, with VB from the bias block at code 2 and the collector at VDD.
Its two-port from 5 to 60 GHz is taken twice, once with VE grounded and
once with VE through the 3 pH emitter return and its 4 ohm damping, and
all linear parameters are fitted to both by least squares. The second
condition separates the pad capacitance cin from the device's Cpi. gm2 and
gm3 come from a ramp of the base voltage, ±30 mV in 300 ps, read within
15 mV of the bias point. The ramp is fast against the units' thermal time
constant of about 5 ns, so it gives the isothermal slope that an RF signal
sees (BRAND design notes, Section 8.1). The fitted parameters are listed
below for cell A (signoff run, model, at each corner). The fit error is
the worst \|Y model - Y circuit\| of an entry over that entry's RMS
magnitude, over both conditions.

==========  ======  ======  =========  ========  =========  ========
Cell A      Unit    tt      slow_cold  slow_hot  fast_cold  fast_hot
==========  ======  ======  =========  ========  =========  ========
rb          ohm     3.67    3.98       4.92      2.67       3.53
rpi         ohm     1044    1450       751       1161       728
Cpi         fF      47.5    47.0       55.5      39.7       45.5
cin         fF      148.1   155.7      161.0     136.3      142.1
rin         ohm     1.03    0.90       1.21      0.85       1.13
lin         pH      2.86    3.41       2.34      3.18       2.34
Cmu         fF      18.67   20.14      20.50     16.96      17.22
gm          mS      121.0   105.8      106.5     140.5      138.7
tau         ps      0.470   0.515      0.625     0.339      0.405
go          mS      0.031   0.025      0.040     0.025      0.056
co          fF      156.2   168.4      169.1     143.6      143.3
ro          ohm     0.39    0.40       0.41      0.37       0.36
lo          pH      4.91    5.21       5.09      4.60       4.67
gm2         mA/V²   581     535        384       952        625
gm3         mA/V³   -1246   -2131      -676      -2376      -487
Ic          mA      6.52    4.86       7.58      5.48       8.74
Fit error   \%      2.31    2.09       2.71      3.19       3.00
==========  ======  ======  =========  ========  =========  ========

Cell B, of nine units, is fitted alike.

==========  ======  ======  =========  ========  =========  ========
Cell B      Unit    tt      slow_cold  slow_hot  fast_cold  fast_hot
==========  ======  ======  =========  ========  =========  ========
rb          ohm     4.56    4.74       5.87      3.61       4.94
rpi         ohm     1158    1612       833       1285       805
Cpi         fF      36.9    38.5       45.6      27.3       29.8
cin         fF      154.3   160.4      165.8     144.9      152.9
rin         ohm     0.96    0.84       1.12      0.81       1.05
lin         pH      2.92    3.59       2.59      2.96       2.13
Cmu         fF      16.81   18.14      18.47     15.26      15.51
gm          mS      109.3   95.4       96.0      127.5      125.6
tau         ps      0.465   0.511      0.621     0.332      0.400
go          mS      0.033   0.028      0.041     0.026      0.053
co          fF      119.3   128.9      129.0     109.7      108.2
ro          ohm     0.36    0.41       0.40      0.32       0.25
lo          pH      3.58    3.74       3.80      3.27       3.89
gm2         mA/V²   524     482        346       858        564
gm3         mA/V³   -1105   -1900      -590      -2125      -423
Ic          mA      5.87    4.37       6.82      4.93       7.87
Fit error   \%      2.33    2.20       2.85      3.53       3.00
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
S21 at 26 GHz, extracted circuit                10.56   9.99       9.34      11.80      11.07     dB
S21 at 26 GHz, model amplifier                  10.59   10.01      9.34      11.90      11.14     dB
Model S21 against the circuit         ≤ 1       0.030   0.017      0.002     0.096      0.073     dB
Largest difference, 22 to 29 GHz                0.13    0.12       0.15      0.23       0.20      dB
IIP3 at 26 GHz (stretch)              ≥ -10     1.46    -0.96      4.45      -2.37      4.07      dBm
Third-order products at -30 dBm                 -62.9   -58.1      -68.9     -55.3      -68.1     dBc
Slope of the products                           3.003   3.002      3.002     3.002      3.002     dB/dB
====================================  ========  ======  =========  ========  =========  ========  =====

The slope of the fundamental lies within 0.997 to 0.999 dB/dB. IIP3 is
lowest at the fast corners, where gm3 is largest, and highest when hot.

.. figure:: plots/model_s21.png

   Figure 6. S21 in band of the extracted circuit and of the model
   amplifier at the five corners (signoff run, model).

The same two-tone test was run on the extracted circuit, after the bias has
settled as in the function bench, with reltol tightened to 1e-6 (make
iip3-circuit, extracted, recorded in ``doc/results/iip3_circuit.txt``). Its
figures are listed below beside the model's.

==========  =============  ===========  =================  ==========
Corner      IIP3, circuit  IIP3, model  Slope of products  Difference
==========  =============  ===========  =================  ==========
tt          0.83 dBm       1.46 dBm     2.97 dB/dB         0.63 dB
fast_cold   -2.96 dBm      -2.37 dBm    2.90 dB/dB         0.59 dB
==========  =============  ===========  =================  ==========

The model's IIP3 is thus about 0.6 dB above the circuit's. The model
leaves out the nonlinearity of Cpi, Cmu and the base current, which is the
likely cause, although the shares were not separated. At slow_hot the
circuit's products, 68 dB under the tones, still moved by about 1 dB
between the last two periods of the run, so no circuit figure is given
there.

8.4 Compression and IIP3 across the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-records`` runs the model amplifier with one tone at 26 GHz,
raised in 1 dB steps until the gain has fallen by 1 dB, and the two-tone
test at centres from 22 to 29 GHz, with tones 0.5 GHz either side of each
centre at -30 dBm. Its results are recorded in
``doc/results/model_records.txt`` and listed below (make model-records,
model, at each corner).

==================================  ======  =========  ========  =========  ========  =====
Parameter                           tt      slow_cold  slow_hot  fast_cold  fast_hot  Unit
==================================  ======  =========  ========  =========  ========  =====
Small-signal gain at 26 GHz         10.59   10.00      9.34      11.89      11.14     dB
Input 1 dB compression              -7.24   -9.77      -4.43     -10.65     -4.30     dBm
Output 1 dB compression             2.35    -0.77      3.91      0.24       5.84      dBm
IIP3, centre 22 GHz                 -1.16   -3.79      1.67      -3.62      2.15      dBm
IIP3, centre 23 GHz                 -1.17   -3.66      1.91      -3.82      1.98      dBm
IIP3, centre 24 GHz                 -0.79   -2.94      2.90      -3.96      2.13      dBm
IIP3, centre 25 GHz                 0.28    -1.71      4.09      -3.45      2.91      dBm
IIP3, centre 26 GHz                 1.46    -0.96      4.45      -2.37      4.07      dBm
IIP3, centre 27 GHz                 1.58    -1.46      4.15      -1.22      5.09      dBm
IIP3, centre 28 GHz                 1.04    -1.40      3.85      -1.18      4.82      dBm
IIP3, centre 29 GHz                 0.99    -2.21      3.49      -1.91      4.30      dBm
==================================  ======  =========  ========  =========  ========  =====

The least IIP3 across the band is -3.96 dBm (fast_cold, centre 24 GHz).
The input compression point lies 8.3 to 8.9 dB below IIP3 at 26 GHz, near
the 9.6 dB of a pure cubic. The compression point is that of the model's
cubic, which is fitted within 15 mV of the bias point. Beyond it the cubic no longer describes
the cell, and the model is not meant for large signals (BRAND design
notes, Section 8.6).

8.5 What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model leaves out the bias and its settling, the supply, self-heating,
noise, the nonlinearity of Cpi, Cmu and the base current, and any
frequency outside 5 to 60 GHz, where it was not fitted. Its parameters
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
so a termination sized on it would be wrong. At tt, cell B's own input loss is 468 ohm and cell A's own output
resistance is 1.69 kohm, which call for 56.0 and 51.5 ohm (make cell-y21,
extracted, tt).

Rt2 is 56 ohm (two rppd bars of 10 x 4.045 um, 56.0 ohm in a DC run of the
PDK model alone at tt), about 54 ohm with cell A's output in parallel. Rt1
was first sized in the same way and then raised to 74 ohm (two
bars of 10 x 5.415 um, 73.8 ohm in the same DC run) in the tuning over
corners and crossings. Near the centre of the band its noise current
reaches both cells in phase. Its 10 % resistor spread also moves cell B's
share of the gain by about 0.7 dB (a hand estimate, BRAND design notes,
Section 7.3). S11 stays at -10.27 dB or better at every corner (signoff
run, extracted, slow_hot) and at -9.32 dB or better at every crossing (make
crossings, extracted, slowmos_fasthbt_cold).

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
A        240.2 fF (a1)        209.5 fF (a2)
B        234.1 fF (b1)        165.2 fF (b2)
=======  ===================  ====================

9.4 Output damping
~~~~~~~~~~~~~~~~~~

RFOUT carries a series rppd Rs ahead of its DC block and a shunt rppd Rp
to VSS after it. Rs is 34.7 x 0.5 um (5.8 ohm) and Rp is 1 x 2.45 um
(700 ohm), in a DC run of the PDK model alone at tt. Where the product
S12 S21 is small, mu falls to 1/\|S22\|. Below the band the shunt coils, and
above it the pads, leave RFOUT almost purely reactive, so mu would approach
1 with lossless parts. Rs and Rp keep RFOUT lossy there. They cost 0.87 dB
of S21 at tt and lift mu from 1.02 to 1.20 (``signoff sim sparam`` at tt on
the first-stage schematic, on copies with both deleted, BRAND design notes,
Section 1.4). The least mu is
1.187 at the corners (signoff run, extracted, slow_hot) and 1.091 at the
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
The least mu from 80 to 400 GHz is then 1.292 (signoff run, extracted,
fast_hot). With the damping deleted, the same row reads -1.54 (signoff
run, extracted, fast_cold, planted fault ``no_emitter_damping``).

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
  capacitance only as well, and its own configuration holds its current
  with resistance extracted.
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
- Why the S21 spread at slow_hot is a quarter of that at tt was not
  analysed.

No row is unmet at the five corners or at the eight crossings in the runs
cited here, and the model rows are met at every corner.
