BRAND design notes
==================

Each failure met while building the amplifier is kept here with its cause
and its fix. Figures name their run. "Tuning run" means an ngspice run of
the sparam bench's circuit made while sizing, outside ``signoff`` and not
kept; every figure of the finished design comes from ``signoff``.

1. Amplifier
------------

1.1 Gain budget short by about 2 dB
   The first cut, with the cells at 5.5 and 4.9 mA, gave a least S21 of
   4.9 dB at tt before tuning and about 8 dB after it (tuning runs). The
   cell bench gave 199 mS of \|Y21\| at 26 GHz for both cells together at
   that current (cell_y21 bench, tt, first-cut bias), against the 220 mS
   of the budget,
   and the Q of 15 costs about 2.4 dB at mid-band (a tuning run with
   lossless coils gave 12.5 dB against 10 dB). The reference device was
   cut from Nx 6 to Nx 4, so the cells run at about 6.4 and 5.7 mA, and
   the supply power at tt rose to 17.7 mW, within the 21 mW limit. The
   cells then gave 215 mS together (``make cell-y21``, tt, first stage).

1.2 Lossy RF grounds
   A single 40 x 40 um cap_rfcmim has about 0.95 ohm of series resistance
   at 25 GHz (an AC run of the PDK model alone). In series with LP (11.9 ohm of reactance) it cuts the leg's
   Q from 15 to about 7. Each base-line RF ground is now four 20 x 20 um
   plates, and the VDD decoupling eight.

1.3 Band low at the slow corners
   The wcs MIM corner adds 10 % of capacitance and moved the band down, so
   the least S21 at slow_hot fell to 6.4 dB at 29 GHz while tt held 8.9 dB
   (tuning runs). The pads and the coils were then tuned against tt,
   slow_cold, slow_hot and fast_cold together, which centres the band and
   lifted slow_hot to 7.9 dB.

1.4 Damping traded for gain
   With Rp of 400 ohm, slow_hot still missed 8 dB by 0.1 dB. Rp was raised
   to 640 ohm and Rs lowered to 5.7 ohm. The least mu over the five corners
   and the crossing of fast transistors with wcs passives at -40 C fell
   from 1.29 to 1.19 (tuning runs), above the 1.15 that the damping is
   sized for. In the finished design the damping costs 0.87 dB at tt:
   removing Rp alone gives 9.71 dB and mu 1.05, removing Rs alone 9.97 dB
   and mu 1.06, and removing both 10.26 dB and mu 1.02, against 9.39 dB
   and mu 1.20 with both (``signoff sim sparam``, tt, on copies with the
   resistor deleted or shorted).

1.5 Output resistor far from its value
   The first Rs, an rppd of 10 x 0.5 um, came out near 20 ohm instead of
   6 ohm (a DC run of the PDK model alone), because the rppd contact resistance (35 ohm um at each end)
   dominates a short, wide resistor. The width is now 35 um.

1.6 Termination body on VDD
   brand_term_out had only IN and VDD pins, so its rppd bodies were tied
   to VDD. The block now has a VSS pin for the substrate.

1.7 Missing decoupling goes unseen with an ideal supply
   With an ideal VDD source the bench shorts the on-chip decoupling, and
   deleting it changes nothing. Every bench now feeds VDD through 0.3 nH
   and 0.05 ohm. Without the decoupling, the least S21 at tt then falls
   from 9.4 to -2.0 dB (``signoff sim sparam``, tt, on a patched copy).
   The supply row and the planted fault ``tests/faults/no_decoupling.patch``
   keep the case.

2. Bias and trim
----------------

The first bias below, a reference at a fifth of the cells' density with an
emitter-resistor trim, was replaced by the bias by device ratio of
Section 5.

2.1 Trim span shrinks at the new current
   After the reference change of 1.1, the trim ratios at tt became 0.860,
   0.931 and 1.072 against 0.84, 0.92 and 1.08 (``signoff sim trim``, tt),
   because the cells' effective slope includes re and the self-heating
   loop, which the resistive step does not follow. Before that change the
   hot corners already missed 2 % (2.8 % at slow_hot and fast_hot).

2.2 Base-current compensation half the size needed
   The cells' base drop grows faster than their current when the code
   raises it, because of high injection, and steps in proportion to the
   code made up only half of that. The compensation chain is now 18.2 kohm
   at code 2 with steps about twice the current step, and the emitter
   steps are mostly rppd, whose corner moves in the same direction as the
   HBT corner's re. The worst code now lies 0.85 % from its design value
   (``signoff run``, fast_cold).

2.3 Reference area error
   The PDK's npn13G2 mismatch draws one area factor for each instance with
   10 % sigma, whatever its Nx. The reference is therefore four Nx 1
   devices with their own ballast, which cuts its share of the cell
   current spread from 3.9 % to 2.3 % sigma (exploratory runs of the trim
   circuit with 60 seeds and the cells' mismatch off, not kept). The rest, about 7 % sigma, is the cells' own device. The
   ten fixed seeds of ``signoff run`` keep S21 at 8.74 dB or more at tt.

3. Benches and tools
--------------------

3.1 No pi in parameter expressions
   ngspice has no ``pi`` inside a ``.param`` expression, so the coil model
   failed to load. The model uses the number.

3.2 wrs2p writes no file
   ``wrs2p`` needs the vector ``Rbase``, which ``sp`` does not create. The
   sparam bench sets it to 50 before writing.

3.3 xschem netlist options
   ``top_is_subckt`` takes effect only from ``--tcl``, not from the
   rcfile, and ``lvs_netlist`` writes the npn13G2 as ``m=Nx``. A pin whose
   direction differs between the schematic and its symbol makes xschem
   exit with code 10. The PDK's MOS symbols print no junction areas, so
   each MOS instance carries a format override with as, ad, ps and pd.

3.4 Cells given as netlists
   With the cells under the ``netlist`` key, every row stopped with "has
   no schematic". The xschem netlists are given under ``schematic``.

3.5 Step control in the function bench
   Forcing a breakpoint every 1 ps with a pulse source cut the gain by
   0.06 to 0.15 dB, and Gear at 1 ps read 0.085 dB low against a 0.5 ps
   reference (exploratory runs, not kept). The bench stops before the
   tone and resumes at a 1 ps step limit with trapezoidal integration,
   and prints the largest step it took during the tone.

3.6 Bias lost in a DC sweep after a transient
   In the model fit's deck, a DC sweep of the base run after the isothermal
   ramp (with the ports switched off and the chokes shorted by alter) came
   out with VB at 0.23 V and 54 mA of collector current, while the same
   sweep before the ramp held the bias (model_cells at tt, by hand). The
   cause was not found. The DC sweeps now run before the ports are
   altered, and the fit refuses a transfer whose collector current does
   not rise with the base voltage, as that one's fell.

3.7 Control-language names in the model decks
   In ngspice's control language, ``$level.txt`` reads as a variable named
   level.txt, and a vector made with let lives in the plot that was current
   when it was made, so it is gone after the next analysis. The decks
   write ``{$level}`` where a name follows, and keep values across
   analyses as control variables (set) or read them through the plot's
   name (op1.vbase_a).

3.8 MOS fingers of the extracted bias block
   Magic writes every gate stripe as a device of its own, so the extracted
   bias block holds 278 hv MOS instances where its schematic has 19, and
   their PSP evaluation took about nine tenths of every transient. The
   first 38 ns of the wake-up bench at tt took 72 s of CPU as extracted
   and 6.3 s with the bias block replaced by resistors (hand runs of a
   copy of the run folder). CI then took 21.5 minutes at the last landing
   and 35 minutes in a clean clone of the same commit, and the wake-up
   bench alone 8.4 minutes of CPU a corner on an idle machine (``signoff
   sim wake`` at tt). ``brand.fingers`` now joins the fingers that share
   all four nets and every size into one device with m fingers and the
   mean junction areas, which the kit's model evaluates as that many equal
   devices and whose mismatch it scales by 1/sqrt(m w l). The amplifier
   configurations take this netlist through the ``extracted`` entry of
   ``signoff/library.toml``, which signoff matches against the schematic
   and Magic's capacitance, and the bias block's own configuration keeps
   Magic's netlist with resistance. The same 38 ns took 11.0 s, and every
   bench at tt printed the same figures within 0.1 % (``signoff sim`` of
   every bench at tt with either netlist): the wake-up bench took the same
   96,877 steps to the same 46.219 ns and 11.027 dB, and only an off
   current of 1.5 nA and the settling check of the open-EN case moved, by
   0.1 and 0.3 %.
   The kit draws a device's width and length offsets (3 nm sigma) once, so
   in a joined device they move every finger together where separate
   fingers would average them, which over-states the mirror's share of the
   mismatch. That share is small beside the reference units' area draw:
   over thirty seeds at tt the supply current spread by 0.712 mA sigma
   joined and 0.721 mA apart (``signoff sim power --samples 30`` with
   either netlist). The seeds now draw other numbers, though, so the
   mismatch rows moved by their sampling: at tt the least S21 of ten seeds
   went from 10.38 to 9.98 dB and the fifty-seed bound from 10.08 to
   9.91 dB (signoff run). With the switch gate's circuit and the trim
   pulls of 9.9 and 9.13, 284 fingers are joined into 22 devices (make
   setup), and the new devices move the seeds' draws again (9.9).

3.9 Source noise at 317 K
   The noise benches hold their 50 ohm source at 290 K with ``temp=16.85``
   on the resistor. ngspice 45 takes that temperature from TNOM rather
   than from 0 C, so the source was simulated at 317 K: a bare 50 ohm
   source with ``temp=16.85`` gives 4.678e-10 V/sqrt(Hz) into a 50 ohm
   load against 4.474e-10 at 290 K, at a circuit temperature of 27 or
   105 C, and 290 K only with ``temp=-10.15`` or ``.options tnom=0``
   (hand runs of a three-line deck). The source's density in the listing
   was 4.55 % high at every corner, so total over source read the noise
   figure about 0.25 to 0.3 dB low. ``brand.noise`` now replaces the
   source's part with 4 k T0 R at 290 K through the bench's own gain
   (total over the input-referred density), which holds whatever
   temperature the source is simulated at, and a listing without the
   input-referred density is refused. At tt the K-band design's noise
   figure went from 4.44 to 4.70 dB and at fast_hot from 5.41 to 5.69 dB
   (the listings of the same signoff run read both ways). Every other
   figure is unchanged.

3.10 A failed record run emptied its record
   The record targets piped their output through ``tee`` straight into
   ``doc/results``, so a run that stopped part way left a truncated record
   in the working tree. ``make mismatch`` stopped so when the readings were
   edited under it, and ``doc/results/mismatch.txt`` kept only its first
   line until it was restored from git. Each record is now written under
   ``build/`` and copied into ``doc/results`` only when the whole target
   has passed, and a failed target prints what it had written.

4. Decisions
------------

4.1 Cell A is the larger cell
   Swapping the sizes (cell A Nx 8, cell B Nx 10) gave the same gain in a
   first comparison (9.0 against 9.0 dB at tt, 6.4 against 6.5 dB at
   slow_hot, tuning runs with first-cut cells and bias). Cell A keeps Nx 10 for its lower base
   resistance, which is the first noise after the 50 ohm source.

5. Bias by device ratio
-----------------------

5.1 Cell current followed the resistor corner
   The first reference ran at a fifth of the cells' current density, so
   about 42 mV of its Vbe difference stood across the ballast and trim
   resistors, and the cell current followed their sheet resistance. Cell A
   ran at 6.53 mA with slow devices and fast passives at 105 C against
   7.34 mA at slow_hot. The reference is now two units identical to a
   cell unit (npn13G2 Nx 1 with the same rppd ballast), at the same unit
   current, diode-connected through five segments of cell A's base feed.
   IREF is scaled to them by an hv MOS mirror, and the trim is 21, 23, 25
   or 27 NMOS unit fingers. The resistor corner alone now moves the code-2
   current of either cell by at most 0.98 % (trim bench on the extracted
   core at slow_cold, slow_hot, fast_cold and fast_hot, each against a copy
   of the corner with res and cap flipped, in a scratch configuration not
   kept).

5.2 Mirror compressed the trim span
   With 4/1 NMOS and 15/1 PMOS fingers the mirror ratio at code 0 came out
   at 0.846 at slow_hot and the worst trim error at 1.24 %, because the PMOS
   gate falls by about 44 mV from code 0 to code 3 and a short hv NMOS at
   0.4 V of drain voltage loses about a fifth of its current per volt. The
   NMOS fingers are now 8/2 and the PMOS fingers 20/1, which brought the
   worst code to 0.87 % (trim bench, schematic, over the five corners and
   eight crossings).

5.3 Saturation figure read the cells
   Stepping the common VDD to find the mirror's saturation edge moved the
   cells' own Vce and the IREF source's 50 kohm more than the mirror. The
   trim bench now feeds the bias block and the IREF source from supplies of
   their own, so that the step moves only the mirror's output drains
   (figures ``mirror_vdd_margin_v`` and ``mirror_fall_50mv_pct``). The
   mirror's own supply can fall by 0.136 V at slow_cold, and by 0.120 V at
   slow_hot, before cell A loses 2 % of its current at code 3 (the same
   scratch runs).

6. Layout
---------

6.1 Ballast vias missing
   A via column exactly one via wide failed its own width test by rounding,
   so no vias were drawn and four ballasts were open at both ends in LVS.
   The test now carries a tolerance.

6.2 Shapes off the grid
   Pad origins at half a plate side (4.8175 um) and centred via arrays fell
   off the 5 nm grid, and DRC flagged every layer. Pad origins and via grids
   are snapped to 5 nm, and so is the rhigh length of cell B's feed
   (0.95 um, within the 1 % that LVS allows of the 0.951 um first sized).

6.3 Via arrays and device pitch
   Via1 to Via4 arrays larger than 3 x 3 need 0.29 um spacing, and stacks
   that overlapped broke V2.a, V2.b and M3.c1. At a 7.0 um pitch the pSD
   rings of neighbouring npn13G2 cells stood 0.30 um apart against 0.31 um
   (pSD.b), so the unit pitch is 7.1 um.

6.4 Emitter plane too wide for the slit rule
   With the ballast at 40 um the emitter plane grew to 40.8 um and broke
   Slt.c on Metal3 to Metal5 (30 um without a slit). The plane is now two
   strips along the row with a 1 um gap, joined at every ballast tap, which
   leaves no 30 um square of solid metal and keeps the current path along
   the row.

6.5 Guard rings of the pads
   The cap_rfcmim guard ring is open where the minus feed leaves the plate,
   so Metal5 steps down to the ring on both sides of that gap. In
   brand_term_in the ring is also closed on Metal1 on the minus side.

6.6 One deck a drawn block
   A deck may instantiate only the cells of its own configuration, so every
   drawn block has a bench deck of its own, and a row limited to some
   corners needs a reason of three words or more.

6.7 Another kit's macros
   With PDK set to another kit in the shell, ``make layout`` loaded that
   kit's KLayout macros, because the Makefile took PDK from the
   environment. The Makefile now overrides PDK with ihp-sg13g2, and
   ``PDK=nokit make layout`` from a clean clone draws all five blocks.

6.8 rppd body counted twice
   Magic extracts each rppd body as a floating node with 3.6 to 3.8 fF to
   VSS and about 0.9 fF to each end, while the kit's rppd model already
   carries the body capacitance (about 4.6 fF at the IN pin of a
   termination in the schematic). The body capacitance therefore appears
   twice in the extracted netlists, about 1.5 fF of the 12 fF at a
   termination's IN. It is left as extracted.

6.9 Blocks drawn side by side
   Once ``make`` drew the five blocks in parallel, the first CI run stopped
   because one KLayout run found no ``/tmp/bondpad_code_pre.py``. The kit's
   PCell library writes that module under the temporary folder as KLayout
   starts and deletes it again, so parallel runs delete each other's. Each
   block's run now has a TMPDIR of its own under build/tmp.

7. Arrays, tuning and margins
-----------------------------

7.1 Single-instance cells spread by their own draw
   The kit's npn13G2 draws one area factor of 10 % sigma for each instance,
   so a cell of one Nx 10 instance spread S21 by 0.39 dB sigma at tt. Each
   cell is now a row of Nx 1 units with a ballast each (ten in cell A, nine
   in cell B), which is also the only form that the kit's fixed npn13G2
   layout can draw.

7.2 Ballast cost gain
   At 10 ohm a unit (rppd 20 x 0.5 um) the ballast took about 18 % of each
   unit's transconductance, by hand against the unit's 40 ohm of VT/Ic. Since the reference now runs at the cells'
   density, the ballast no longer sets the mirror accuracy, and it was
   halved to 5 ohm (rppd 40 x 0.5 um) in the cells and the reference alike.
   The least S21 rose by 0.44 dB at tt and 0.34 dB at slow_hot (tuning
   runs). A further halving gave 0.07 dB more at the binding crossing and
   was not taken. A hand estimate from the self-heating of a unit (about
   10 K/mW) puts its thermal loop gain near 0.5 at 5 ohm, so the row stays
   thermally stable.

7.3 The resistor corner moves the gain by about 1 dB
   With slow devices at 105 C, the bcs resistor corner alone took the
   least S21 from 9.3 to 8.2 dB, and the bcs capacitor corner alone to
   8.9 dB (tuning runs). Rt1 sets the voltage at cell B's input (b1),
   so its 10 % spread moves cell B's share by about 0.7 dB (a hand estimate
   from the divider of the 50 ohm source and Rt1). Rt1 was raised
   to 74 ohm in the tuning over all corners and crossings, which also
   takes its noise down, while S11 stays below -9.4 dB.

7.4 Drawn emitter return left mu short
   With the emitter return of the drawn plane alone (2.0 pH in cell A,
   1.7 pH in cell B, as the layout script estimates them) mu fell to
   1.01 at the crossing of fast devices with slow passives at -40 C. The
   emitter inductance adds a real part to the cell's input that damps the
   Cmu loop. Measured on a copy with both coils set alike (``signoff sim
   sparam``, crossings configuration, extracted core):

   .. list-table::
      :header-rows: 1

      * - Emitter return
        - mu, fast devices, slow passives, -40 C
        - S21, slow devices, fast passives, 105 C
      * - 0 pH
        - 0.822
        - 8.53 dB
      * - 2 pH
        - 1.006
        - 8.29 dB
      * - 3 pH
        - 1.100
        - 8.18 dB
      * - 4 pH
        - 1.189
        - 8.06 dB

   These runs were made before the damping of 7.8, which lowers mu at the
   stability crossing from 1.100 to 1.091. Each cell's return is set to
   3 pH, the drawn plane and a strap from VE to the VSS grid of the top
   level.

7.5 Cost of the emitter return
   With the 3 pH returns against none (``signoff sim sparam cell_y21``,
   extracted core with the damping of 7.8, on a copy with the coils set to
   0.001 pH), the least S21 falls from 10.89 to 10.42 dB at tt and from
   9.44 to 8.89 dB at slow_hot. The cell_y21 bench sees only 226.4 against
   224.9 mS of \|Y21\| at tt and 199.6 against 198.5 mS at slow_hot, because
   the cost is the loading of the base line, not the transconductance.

7.6 Mixed extraction skewed the mirror
   With the bias block extracted with resistance and the cells with
   capacitance only, the reference's emitter straps (3.2 ohm each, as
   Magic lumps them) had no counterpart in the cells, and the cell currents
   rose by 4 %, to 20.8 mW at tt (``signoff sim power``). The amplifier
   configurations now extract every block with capacitance only, which
   gives 20.09 mW, and the bias block's own configuration holds its
   current with resistance extracted. Extracting the cells with resistance
   too gave 19.98 mW, but the power bench at tt then took 81 s against
   28 s with capacitance only (``signoff sim``, which extracts on every
   run).

7.7 Pads re-sized from the extraction
   Extraction adds 33.5 and 28.7 fF at cell A's input and output and 31.5
   and 26.9 fF at cell B's (cell_cap benches, tt). The pads were re-sized
   with the extracted blocks in place, and the tuning of coils, C2',
   terminations and damping was repeated over the five corners and six
   crossings at once (tuning runs). The plates are now 8.295 and 8.765 um
   in cell A and 8.430 and 7.445 um in cell B.

7.8 Oscillation near 230 GHz at fast_cold
   The first full ``signoff run`` on the extracted core stopped the
   function bench at fast_cold after 30 minutes. Before the tone started,
   RFOUT already swung by 0.5 V peak to peak, and a spectrum of the
   transient showed a single line near 235 GHz. An S-parameter sweep to
   400 GHz gave \|S11\| of 7.2 at 231 GHz and mu down to -1.5 there, while mu
   from 1 to 80 GHz stayed at 1.17. Each emitter return (3 pH) resonates
   with the capacitance of its plane and ballasts, and above that resonance
   the cell sees a capacitive emitter, whose negative input resistance
   loads the base line. A 4 ohm rppd from each VE to VSS damps it. From 0.25
   to 400 GHz no \|S11\| or \|S22\| then exceeds 0.99 at any corner or crossing,
   and the in-band cost is under 0.1 dB, with mu at the stability crossing
   at 1.09 against 1.10 (sweeps to 400 GHz on copies of the run folders,
   with 2, 3, 4 and 6 ohm tried, not kept). The project row
   ``stability_high`` holds mu from 80 to 400 GHz at every corner, and the
   planted fault ``tests/faults/no_emitter_damping.patch`` deletes the
   damping.

7.9 Function bench run time
   With nineteen units and the extracted bias block, whose MOS fingers come
   out as 250 devices, a 1 ps step costs about 4 ms (2000 steps in 8.8 s at
   fast_cold, ngspice on a copy of the run folder), against about 0.4 ms in
   the first stage (its 22 s of CPU at tt for about 60,000 steps). The tone now runs for 25 ns, and the fine step
   starts 6 ns ahead of it, just before the first settling window, which
   takes the fine part from 60 to 31 ns. The function bench then took
   2.5 minutes of CPU at fast_cold (ngspice on a copy of the run folder,
   damping in place).
   The tone now runs for 10 ns and the fine step starts 1 ns ahead of it,
   since the window before the tone averages a DC current that the coarse
   steps serve. At tt and slow_cold the two gain windows then agree within
   0.002 dB and the cell currents within 0.32 %, and the pair of runs took
   1 min 49 s side by side against 2 min 47 s for tt alone before
   (``signoff sim function``).

7.10 Margins
   The margins of S21 (against 8 dB) and NF (against 7 dB) on the
   extracted core are listed below, from ``signoff run`` of
   ``signoff/brand.toml`` and ``make crossings``.

   .. list-table::
      :header-rows: 1

      * - Corner or crossing
        - S21
        - S21 margin
        - NF
        - NF margin
      * - tt
        - 10.42 dB
        - 2.42 dB
        - 4.51 dB
        - 2.49 dB
      * - slow_cold
        - 9.97 dB
        - 1.97 dB
        - 3.94 dB
        - 3.06 dB
      * - slow_hot
        - 8.89 dB
        - 0.89 dB
        - 5.45 dB
        - 1.55 dB
      * - fast_cold
        - 11.43 dB
        - 3.43 dB
        - 3.98 dB
        - 3.02 dB
      * - fast_hot
        - 10.92 dB
        - 2.92 dB
        - 5.44 dB
        - 1.56 dB
      * - slow devices, fast passives, 105 C
        - 8.16 dB
        - 0.16 dB
        - 6.23 dB
        - 0.77 dB
      * - slow devices, fast passives, -40 C
        - 8.89 dB
        - 0.89 dB
        - 4.69 dB
        - 2.31 dB
      * - fast MOS, slow HBT, 105 C
        - 8.30 dB
        - 0.30 dB
        - 6.23 dB
        - 0.77 dB

   The S21 margin of 0.5 dB is not reached at the two hot crossings of
   slow HBTs with bcs resistors and capacitors, which stand at 0.16 and
   0.30 dB. Both combine the lowest transit frequency with the bcs resistor
   corner, which alone took about 1 dB off S21 in the tuning runs, mostly
   through Rt1 (7.3), and with the band moved up by the bcs capacitors. The tuning over
   all corners and crossings at once is bounded there by S11 at the fast
   crossings (-9.3 dB) and by mu at the stability crossing, which the
   emitter return sets (7.4). More cell current would buy about 0.2 dB for
   each 2.5 % (20 log of the transconductance, a hand estimate), and the supply power at tt already stands at 20.07 mW
   against the 20.5 mW that keeps 0.5 mW inside the limit. Every margin of
   NF and of the five corners is above 0.5 dB.

7.11 Mismatch
   Two hundred seeds at tt give S21 a mean of 10.39 dB with a sigma of
   0.30 dB, and at slow_hot 8.90 dB with 0.086 dB. Every sample meets
   8 dB, and NF stays within 4.18 to 4.68 dB at tt and 5.28 to 5.59 dB at
   slow_hot (``make mismatch``, ``doc/results/mismatch.txt``). With the
   reference units' mismatch off (mm_ok=0 in a copy of the extracted bias
   netlist), fifty seeds at tt give 0.23 dB against 0.32 dB with it on, so
   the reference's common share is about 0.22 dB sigma, as budgeted for
   two units. Why the spread at slow_hot is a quarter of that at tt was
   not analysed. A first try of the reference runs on the schematic
   netlists gave a ripple of 3.3 dB and a sample at 6.8 dB, because the
   pads are now sized for the extracted core, and it stopped short of its
   fifty samples. The runs now take the extracted core, with the bias block
   given as a copy of its extracted netlist in
   ``signoff/records/mismatch_reference.toml``.

7.12 NaN in the temperature limit
   Every run of the sparam bench prints once that the kit's temperature
   limiting function received NaN. It appears with the schematic netlists
   too, and with the bias block's dummies deleted (sparam at tt, on copies
   of the run folder). Its source was not found, and it is listed here as
   open.

7.13 S21 over mismatch at the worst crossing
   Fifty seeds at slow HBTs with bcs passives, 105 C and 1.33 V gave S21 a
   mean of 8.20 dB and a sigma of 0.12 dB, so three of fifty fell below
   8 dB. Two causes were found in tuning runs (``signoff sim sparam`` at
   that crossing on copies of the run folder with single groups of
   resistors scaled, and fifty seeds through a scratch configuration):

   * The loss against slow_hot is the bcs sheet of the terminations.
     Rt1 and Rt2 at the wcs sheet alone gave back 0.64 dB of the 0.79 dB,
     while the capacitor corner and the rhigh feeds gave under 0.1 dB
     each. The ballast was not tried apart.
   * The spread is the reference's. With the two reference units' own
     mismatch off, sigma fell from 0.142 to 0.039 dB. The gain at 105 C
     barely follows the current (2 % more current gave 0.05 dB, not the
     0.2 dB of the hand estimate in 7.10), so more current buys little and
     the 0.43 mW left under 20.5 mW at tt pays for no third reference unit.

   Every lever that raises the gain there lowers mu at the stability
   crossing, so the levers were ranked by gain at the worst crossing per
   unit of mu at the stability crossing: Rs about 10 dB per unit of mu,
   Rt2 about 6, Rt1 about 3, Rp about 2 and the emitter return about 1.
   The damping was therefore moved from Rs into Rp (Rs from 6 to 2 ohm,
   Rp from 700 to 430 ohm), which gave 0.24 dB at the crossing and raised
   mu at the stability crossing from 1.09 to 1.14, and that mu was spent on
   Rt2, raised by 10 % (4.45 um bars, 61 ohm). In the tuning runs the
   crossing then held 8.53 dB, mu at the stability crossing 1.087, and
   fifty seeds a mean of 8.54 dB with a sigma of 0.141 dB, so mean less
   three sigma came to 8.11 dB. Rs cannot go lower: a 1000 um rppd, nearly
   a short, adds so much body capacitance at b2 that S22 rose to -3.6 dB.
   The row ``s21_mismatch_50`` of ``signoff/crossings.toml`` holds it,
   with that crossing listed first, because a row's seeds are drawn at
   the first corner of its configuration only.

8. Gain-cell model
------------------

The model (``veriloga/brand_cell.va``) stands for one whole cell between
IN, OUT, VE and VSS. Its base resistance rb feeds the internal base, where
rpi and Cpi return to the emitter and Cmu goes to the collector. The
collector current is gm·v + gm2·v² + gm3·v³ of the internal base-emitter
voltage v, taken through a first-order lag tau for the excess phase. Each
pad is a plate (cin, co) behind its feed (rin with lin, ro with lo) to
VSS, and go is the output conductance. The model carries no bias, so its
voltages are changes from the bias point. The fit (``brand/model.py``)
takes the extracted cells at the amplifier's bias (VB from the bias block
at code 2, the collector at VDD), once with VE grounded and once with VE
through the emitter return that the top level carries, and fits the linear
parameters to Y11, Y12, Y21 and Y22 of both from 5 to 60 GHz by least
squares. gm2 and gm3 come from the collector current against the base
voltage within 15 mV of the bias point. The model bench
(``brand/model_bench.py``) then runs S21 of the same top level with the
extracted blocks and with the model cells, and the model amplifier's
two-tone test.

8.1 The DC sweep saw self-heating
   A DC sweep of the base voltage gave a slope of 141 mS for cell A at
   tt, 18 % above the 119 mS of \|Y21\| at 5 GHz (model bench, tt). Each
   Nx 1 unit has a thermal time constant of about 5 ns (the kit's rth and
   cth at Nx 1), so a DC sweep heats the units and an RF signal does not.
   The derivatives are now taken from a ramp of ±30 mV in 300 ps, which
   is isothermal at the bias point, and its slope of 119.2 mS meets
   \|Y21\| at 5 GHz within 0.2 %. The DC sweep is kept and printed beside
   it as dc_gm_CELL_ms.

8.2 Turning point of the ramp
   A first ramp of ±20 mV read to its ends gave gm3 of +2.0 A/V³ with a
   fifth-order fit and -8.6 A/V³ with a seventh-order one, because the
   current lags where the ramp turns. The ramp now runs to ±30 mV and the
   fit reads ±15 mV. Within ±15 mV of the first ramp, orders 3 to 7 gave
   gm3 within 4 % of each other (ramp at tt, read by hand).

8.3 Pads without their feeds
   With ideal pad capacitors, the fit left up to 8 % error in the
   two-port near 60 GHz, and the model amplifier's S21 at 26 GHz came out
   0.50 dB low at tt (model bench, tt). The susceptance of each pad rises
   above its capacitance toward 60 GHz, and its real part grows with the
   square of frequency, which go and rpi then absorbed. Each pad now sits
   behind a series resistance and inductance, and the fit weighs the real
   and imaginary parts of each entry alike, since the small real parts set
   the lines' loss. The S21 difference fell to 0.20 dB at tt.

8.4 Input capacitance split between pad and device
   Fitted with VE grounded alone, the model amplifier stayed 0.14 to
   0.23 dB below the extracted circuit at every corner, and with the
   emitter returns left out of both amplifiers (le_a = le_b = 0 on copies
   of the tt run folder) the difference fell from 0.20 to 0.08 dB. A
   two-port with VE grounded cannot tell the pad (cin, to VSS) from the
   device (Cpi, behind rb to VE) when rb is a few ohm, and the fit put
   118 fF in cell B's Cpi at tt and 24 fF at fast_cold. The model then
   sent a different share of the input current through the emitter
   return than the cell does. The fit now takes the cell with VE grounded
   and with VE through the 3 pH return and its 4 ohm damping, whose
   impedance the bench measures beside it. The pads now come out at 136 to
   166 fF and Cpi at 27 to 56 fF at every corner, and the model amplifier
   meets the extracted circuit within 0.002 to 0.096 dB at 26 GHz and
   0.23 dB across the band (model bench, every corner).

8.5 The bench's own .spiceinit was not read
   The first model bench under ``signoff`` failed on an unknown model
   type brand_cell, while the same decks ran by hand. ``signoff`` points
   ngspice at its own .spiceinit through SPICE_USERINIT_DIR, so the one
   that the bench wrote beside its decks was ignored. The compiled model
   is now listed under [spice] osdi in ``signoff/benches.toml``, and the
   bench checks that the .spiceinit it is given loads it.

8.6 Compression beyond the cubic
   Stepped in level at 26 GHz, the model amplifier's gain fell by 1 dB
   near -7 dBm at tt and the transient failed from -2 dBm up, where the
   cubic term turns the cell's current over. The compression record
   therefore raises the level in 1 dB steps and stops once the gain has
   fallen by 1 dB. The model's compression point is that of its cubic,
   fitted within 15 mV of the bias point, and is no prediction of the
   circuit's large-signal behaviour.

8.7 A gain-cell slip that only the model sees
   Cell B's ballast drawn and netlisted at 1 um in place of 0.5 um (the
   planted fault ``cell_b_ballast_length``) takes 3.3 % off its current
   and 5.3 % off its \|Y21\| at 26 GHz, yet every row of the amplifier still passes, and so
   do cell B's own capacitance rows. Cells A and B are built of the same
   unit, so the fitted gm of cell B over cell A's stands at 0.901 to 0.908
   at every corner against nine units over ten, and the project row
   ``model_gm_ratio`` holds it within 0.88 to 0.92. The slip takes it to
   0.850 to 0.857 at every corner (the fault run of ``signoff run
   signoff/brand.toml``). Its shift of current and \|Y21\| is from
   cell_y21 at tt on a patched copy.

8.8 IIP3 of the model against the circuit
   The two-tone test on the extracted amplifier (``make iip3-circuit``)
   first ran with the sign-off's reltol of 1e-4. At tt it gave an IIP3 of
   0.57 dBm with a product slope of 2.90, and raising the levels to -25
   and -20 dBm took the slope to 2.81. With reltol 1e-6 in its own deck
   the tt slope came to 2.97 and IIP3 to 0.83 dBm, against 1.46 dBm of the
   model, and fast_cold gave -2.96 dBm against -2.37 dBm. At slow_hot the
   products, 68 dB under the tones, moved by about 1 dB between the last
   two periods with either reltol, which the settling check refuses, so
   that corner is not recorded. A longer tone than the 6 ns of the run was
   not tried.

8.9 IIP3 of the transistors settled at every corner
   With reltol 1e-6, vntol 1e-9, 0.2 ps steps and two successive windows
   of four beat periods (4 ns each, after 4 ns of settling), the circuit's
   IIP3 settles at all five corners, the two windows agreeing within
   0.13 dB (``make iip3-circuit``). slow_hot, which moved by about 1 dB
   between two periods of the shorter run of 8.8, now gives 4.04 and
   3.91 dBm in its two windows.

8.10 Nonlinearity of the model beyond the collector current
   The model now carries the diffusion charge of the base as tauf times
   the collector current, Cmu rising by cmu1 a volt of base-collector
   voltage, and a base current with square and cube terms. They are
   fitted from two isothermal sweeps of each extracted cell, one of the
   base and one of the collector, that go down, up and down again. The
   charging current changes sign with the pass and the static current does
   not, which separates the two in one least-squares fit. The collector
   sweep gives the change of Cmu, which is taken out of the base
   capacitance before tauf is fitted. The base current's own cube term,
   about 3 nA at 15 mV, lies under the fit's rest of about 50 nA rms
   (model_cells at tt), so it takes the collector current's shape, as
   ib = ic / beta would. The model's IIP3 then lies 0.20 to 0.45 dB below
   the circuit's at every corner (``make iip3-circuit``,
   ``doc/results/iip3_circuit.txt``). The linear-capacitance model of 8.8
   was not run again on the current design, so no figure of it is set
   beside these.

8.11 Sweeps without the bias block
   The two sweeps took 45 s of the model bench's 78 s at tt, because the
   extracted bias block's MOS fingers were simulated at every 0.2 ps step,
   although the forced bases leave VB only the feed currents to carry. They
   now run in a deck of their own with VB held at the bias point that the
   cell deck found, 2.7 s for both, and the bench takes 33 s (signoff sim
   model at tt). tauf moved by 1.3 % at tt and 5.6 % at fast_hot, and the
   model's IIP3 by 0.01 and 0.07 dB. At RF the cells see VB through its
   3 pF, about 2 ohm at 26 GHz, so a held VB is the nearer case.

8.12 Settling of the compression record
   With the nonlinear base current, a strong tone is rectified into a DC
   base current that charges the base line through rpi with a time
   constant of about 5 ns, and it moved the gain by 0.1 dB at -14 dBm
   (model_compression at tt, run by hand). Each compression run now
   settles for 18 ns before the two windows that it reads, and the record
   takes up to an hour a corner (fast_hot, which compresses last, ran past
   30 minutes).
   With the sweeps of 8.11, fast_hot's compression run stops with a time
   step too small at -8 dBm (``make model-records``). With that corner's
   fitted cubic the collector current's slope turns negative below about
   -0.10 V of internal base swing, and the base charge's slope below about
   -0.15 V (a hand evaluation of the fitted polynomials), so the model has
   left its range before the gain has fallen by 1 dB. The record holds the
   other four corners and says why fast_hot is missing.


9. Power-down mode
------------------

9.1 No NMOS pass device for the gate net
   The mirror's gate net sits near 0.88 V at ss and -40 C, and the hv
   NMOS threshold there is 0.71 to 0.74 V (a DC sweep of a 10 x 0.45 um
   device at 1 uA and at 0.22 uA per square), so an NMOS switch with its
   gate at 1.33 V would have under 0.5 V of gate drive and pass nothing.
   The series switch M16 is therefore a PMOS with its gate pulled to VSS
   by the buffer.

9.2 Switch well on the pin
   With its n-well on VDD the switch's threshold rises by the body effect,
   and a 100 um switch dropped 0.26 V at ss, 105 C and 0.63 mA, leaving the
   IREF pin only 0.19 V below VDD. M16 sits in an n-well of its own tied to
   the pin, and at 200 um it drops about 0.1 V and leaves 0.34 V (hand runs
   of the switch, the diode M1 and its source switch alone). The drawn
   block leaves 0.33 V at slow_hot (the bias_current bench with one more
   print, extracted with resistance).

9.3 A floating EN read on at power-up
   With EN open, the long gate of the pull-down M11 and the gate of M13
   coupled EN up with a 5 ns supply ramp, to 2.0 V at tt, and the amplifier
   stayed on for about 40 ns before the 1 uA pull-down turned it off again
   (power-down bench with EN open, and a copy of its run folder cut to
   80 ns). A smaller pull-down (0.3 x 3 um) still lifted EN to 0.48 V. A
   0.5 pF cmim from EN to VSS, drawn over the enable column, holds a
   floating EN at 0.07 V through the ramp, so ENB stays high from
   power-up. Its 0.5 ns with the 1 kohm drive is negligible beside the
   wake-up.

9.4 Step of the wake-up bench
   With the tone on throughout, the amplifier costs about 8.8 ms of CPU a
   time step, so a 405 ns run at 1 ps would take about an hour a corner.
   A step limit of 4 ps alone did not help, because at the default trtol
   the truncation error held the step near 2.5 ps whatever the limit. The
   bench sets trtol to 100 and the limit to 4 ps during the on-intervals
   only. Against a 1 ps run over the first 90 ns of a wake-up at tt, the
   windowed gain then stays within 0.048 dB, the settled gain reads
   0.026 dB high and the 1 dB time 0.29 ns late (hand runs of the deck). A
   5 ps limit moved the settled gain by 0.18 dB and was not taken. At
   slow_hot the 4 ps final gain still reads 0.18 dB above the function
   bench's 1 ps figure (signoff run), which both wake-ups share, so the
   repeat row is not moved by it. A run took 11 to 14 minutes a corner
   with the bias block's MOS fingers apart, and 76 to 83 s with them
   joined (3.8, signoff run of the five corners side by side).

9.5 What the wake-up bench can confirm
   The final gain of an on-interval is taken only if it moved by 0.1 dB
   or less over its last 20 ns, and each on-interval is 170 ns long. A
   wake-up slower than about 110 ns would therefore fail the reading
   rather than report a figure, below the 150 ns of the row. The slowest
   wake-up measured is 76.1 ns (slow MOS with fast HBTs at -40 C, signoff
   run of the crossings).

9.6 Second wake-up from a part-charged VB
   After 50 ns of power-down at slow_cold, VB still holds 0.117 V, so the
   second wake-up is 6 ns faster than the first (69.7 against 63.8 ns,
   signoff run). The row takes the slower of the two, which starts from a
   fully discharged bias.

9.7 Power-down currents of a nanoampere
   The off currents are about 0.002 uA at tt against a bar of 1 uA, which
   the sign-off would flag as lacking a unit prefix, so the power-down
   bench lists them as printed. Each reading is taken only where two
   windows agree within 2 % or 1 nA. With no tone the step may grow, which
   took the bench from about 3 minutes to about 35 s a corner with the
   figures within 0.05 %. The windows were 300 to 400 ns until the switch
   gate's resistor of 9.9 came in (see 9.10).

9.8 Enable states from an operating point
   A failed operating point in ngspice silently becomes a transient one.
   The enable bench therefore checks that each operating point made a new
   plot and that ENB sits on the rail its EN level calls for, and
   withholds its figures otherwise.

9.9 The switch turned on with the reference above VDD
   The series switch M16 had its gate on the buffered enable, so at most at
   VDD, and its well on the pin. With EN low and the reference left on from
   a supply above VDD, the pin rose a threshold above the gate and the
   switch conducted into the small clamp behind it. On the extracted core
   the reference drew 35 uA at tt and 207 uA at fast_hot at VDD + 0.6 V,
   and with the reference on 3.3 V the amplifier drew 1.35 to 3.23 mA from
   VDD in power-down (BRAND design review, finding DR-30). The gate SWG now
   returns to the pin through eight rhigh segments of 0.5/50 um (about 1.2
   Mohm), and an hv NMOS M20 of 2/0.45 um gated by ENON pulls it to VSS
   when enabled. With EN low the switch has no gate drive at any pin
   voltage. With EN high M20 holds SWG at 0.8 to 2.1 mV in operation (hand
   operating points on the schematic), and against the resistor's 2.8 uA
   with the pin at 3.3 V it has more than a volt of gate drive, so the
   switch closes at once after a power-up (row power_up). The resistor
   takes 0.12 to 0.19 % of the pin current in operation (row gate_resistor,
   signoff run, extracted), and the IREF pin keeps 0.333 V to VDD at
   slow_hot against 0.334 V before. With the reference on 3.3 V the off
   current is 0.0014 to 0.025 uA (row pd_iref_high). The three forms of the
   review's findings DR-31, DR-32 and DR-35 were not built. The new devices
   changed the mismatch draws, so the fifty-seed bound at tt went from 9.91
   to 9.70 dB and at the worst crossing from 8.25 to 8.16 dB (signoff run
   of both configurations).

9.10 Off current still falling at 400 ns
   After power-up with EN low, SWG follows the pin through the resistor's
   time constant of 0.6 to 1 us, and the pin current still fell by 4 to
   5 nA between the windows at 300 to 400 ns, so the power-down bench
   withheld every figure (``signoff sim power_down`` at tt, schematic).
   The bench now runs to 10 us with the step allowed up to 20 ns, and
   reads its windows at 8 to 9 and 9 to 10 us. With six amplifiers (codes
   0 and 3 for the disabled and the VDD reference, EN open, and the
   reference on 3.3 V) it takes about 7 s of CPU a corner.

9.11 Cells still on after EN fell
   While SWG follows the pin, the switch stays closed, so the reference
   current flows through it into the clamp M17. At 2/0.45 um the clamp let
   NGATE rise to 0.72 to 0.84 V, and 50 ns after EN fell the cells still
   drew 0.5 to 2.1 mA and VB stood at 0.71 to 0.83 V (hand runs of the bias
   block and both cells on the schematic at tt, slow_cold and fast_hot).
   The wake-up bench's second wake-up, after 50 ns of power-down, then
   started from VB at 0.72 V. At 16/0.45 um in four fingers the clamp holds
   NGATE at 0.4 V at most, the cells draw under 35 nA 50 ns after EN fell,
   and VB falls to 8 mV at most (hand runs of the same bench at the five
   corners).
   The reference's own current then flows to VSS until the switch opens,
   which the entry row counts.

9.12 Entry into power-down
   The entry is the time from EN falling through VDD/2 until the VDD and
   reference currents together stay under 10 uA. It is set by SWG
   following the pin, which opens the switch once SWG is within a
   threshold of the pin, about a third of the gate's time constant. It is
   0.15 to 0.24 us at the corners and 0.12 to 0.30 us at the eight
   crossings, longest with fast devices and slow passives at 105 C (row
   pd_entry of the signoff run, and make crossings). The limit of 1 us is
   the gate's slowest time constant, about 1.7 Mohm into 0.5 pF, rounded
   up.

9.13 Open trim pins
   An open TRIM1 or TRIM0 left a trim switch's gate floating. A PMOS of
   0.5/8 um from VDD with its gate on PGATE pulls TRIM1 up, and an NMOS of
   0.5/30 um to VSS with its gate on NGATE pulls TRIM0 down, so both copy
   the mirror's own currents. Against a pin driven the other way they draw
   0.027 to 0.057 uA at the corners (hand operating points of the bias
   block and both cells on the schematic), and the first cut of the NMOS,
   0.5/20 um, drew 0.086 uA at slow_hot, too close to the 0.1 uA allowed.
   Open pins read code 2 within 0.0002 % (row trim_open). Both pulls are
   off in power-down, where no finger conducts, and each pin keeps its
   charge. After a power-up with both pins open, the cell current is within
   1 % of code 2 0.53 to 1.90 us after VDD reaches 90 %, longest at
   fast_cold, because the pulls must first charge the pins' gate and wiring
   capacitance (figure open_trim_settle_ns of the power_up bench, signoff
   run, extracted).

9.14 The reference on 3.3 V in the benches
   The benches' reference has 50 kohm in parallel to its own supply. From
   3.3 V that gives about 8 % more pin current in operation than from VDD,
   so the power-up bench, which compares the cell current with the
   reference on 3.3 V against the reference on VDD, gives both references
   the PTAT law alone, and the two then agree within 0.0003 % (row
   power_up). The wake-up bench with ``ref_high = 1`` keeps the 50 kohm, so
   its cells run 8 % higher and its final gain at tt reads 0.21 dB above
   the run with the reference on VDD (11.23 against 11.02 dB, signoff run,
   extracted).

9.15 A wake-up bench 5 us long
   A power-down settled with the pin at 3.3 V needs several of SWG's time
   constants, so the wake-up bench with ``ref_high = 1`` waits 5 us before
   each wake-up. With the tone on throughout, the first 5 us had taken
   22 minutes of CPU and not finished at tt, since the tone held the step
   near 4 ps. The tone is now off through each long power-down and starts
   2 ns before each wake-up, and the run takes 86 s of CPU at tt, close to
   the bench with the reference on VDD. Its waveform file needed twelve
   digits, since eight could not tell 4 ps steps apart after 5 us and the
   reading refused the file. The bench with ``ref_high = 0`` gives the same
   tone as before, so only the extra digits move its figures.

9.16 Power-down rows cut from the crossings record
   ``make crossings`` keeps the line that ``signoff sim`` prints for each
   bench and crossing, and that line stops after about thirty figures. With
   six amplifiers the power-down bench prints its window readings first, so
   its row figures fell off the end and the record held none of them. The
   target now adds each crossing's row figures from the bench's own run log
   and fails if a log holds none.


10. 60 GHz variant
------------------

The variant, brand60_bpda, keeps the two-cell dual Norton form, the pins, the
supply, the corners and the bias block of the K-band design. Its budget was
worked before the tuning, from the cell figures of ``make cell60`` (the
bench ``brand60_cell``: units in parallel with their ballast, a 2 pH
emitter return, PTAT unit currents, every corner) and from tuning runs of
the amplifier, which here are ngspice runs of a scratch copy of the sparam
bench's circuit with every element a parameter.

10.1 Gain budget
   Both cells together give 218 mS of \|Y21\| at 60 GHz at tt and 198 mS
   at slow_hot (ten and nine units at 0.65 mA each at 27 C, ``make
   cell60``). The line items of the least S21 from 57 to 64 GHz are
   listed below for the first circuit tuned over the five corners
   (attempt 3 of 10.4, inner ends at 52.5 ohm).

   .. list-table::
      :header-rows: 1

      * - Line item
        - tt
        - slow_hot
        - Source
      * - Both cells, \|Y21\| Z0 / 2
        - 14.7 dB
        - 13.9 dB
        - ``make cell60``
      * - Coil loss at Q 15
        - -2.9 dB
        - -3.6 dB
        - tuning run with Q 1000 against Q 15
      * - Cell A's own input loss, 20 log(1 + g Z0 / 2)
        - -1.3 dB
        - -1.9 dB
        - g = 6.4 and 9.6 mS, ``make cell60``
      * - RFOUT damping, cell B's output loss, emitter returns, DC blocks,
          band shape
        - -2.2 dB
        - -3.2 dB
        - the remainder
      * - Least S21
        - 8.3 dB
        - 5.3 dB
        - tuning run

   The plan's hand budget gave 8.6 and 6.7 dB. At slow_hot a unit's own
   input loss is 50 % higher than at tt (0.96 against 0.64 mS), and in
   tuning runs that changed one model set at a time the wcs HBT took
   2.2 dB and 105 C another 1.0 dB off the symmetric form. The hot
   corners bind.

10.2 Stability budget
   The Cmu loop, \|S12 S21\| without the RFOUT damping, reaches 0.50 at tt
   and 0.75 at fast_cold between 60 and 72 GHz, and mu without the damping
   falls to 0.88 at fast_cold inside the band (tuning runs of attempt 3,
   Rs shorted and Rp removed). With the damping, mu at
   fast_cold was 1.10 at 62 GHz. The crossings of fast HBTs with wcs
   resistors and capacitors at -40 C have about 2 dB more gain than
   fast_cold, because the wcs rppd raises Rt1 and Rt2, and there the same
   circuit gave mu of 0.67 and 0.69 at 58 GHz (10.6). The design is
   therefore bounded by two ends of one spread: S21 at slow_hot and mu at
   the fast-HBT cold crossings, about 6 dB of gain apart.

10.3 Levers and the choice
   Each lever of the plan was run as a tuning run.

   * Node impedance. Inner ends (cell B's base with Rt1, cell A's
     collector with Rt2) raised to 72 ohm by unequal turns ratios (2 at the
     port end, 2.4 at the inner end) gave 8.8 dB at tt before tuning, but
     mu at fast_cold fell to 0.30 at 74 GHz. At 63 ohm, tuned with mu held
     at 1.12 (three corners, 1.5 pH returns), it gave 8.06 dB at tt and
     3.81 dB at slow_hot against 7.90 and 4.58 dB of the symmetric form.
     Left free in the final tuning with the stability crossings included,
     the inner ends moved below 50 ohm, to 46 ohm.
   * Unit density. Thirteen and twelve units at 0.5 mA (a reference of
     their own, stood in for by IREF at 0.77 of its value) give 14 % more
     \|Y21\| per milliampere (``make cell60``) and gave 8.35 dB at tt, but
     25 units carry 30 % more Cmu, and mu at fast_cold fell to 0.61 at
     58 GHz. It was dropped, so brand_bias serves both designs at the same
     unit current and ballast, and no second reference is needed.
   * Design band. Cell A's input already takes 98 fF of C1 (116 to 137 fF
     over the bands tried), so the band cannot narrow without larger pads
     and more coil loss. The final tuning widened it to 48.7 to 76.1 GHz.
   * Emitter returns of 1.0, 1.5 and 2.0 pH gave 8.14, 7.90 and 7.60 dB at
     tt. The top level carries 2 pH, about the plane that the K-band cells
     draw, and the drawn cells must hold it.
   * Halving Rs or doubling Rp bought 0.2 to 0.3 dB and took mu to 1.08 to
     1.09. Neither helps at the stability crossings, whose dip lies in band.
   * Three cells on fifth-order lines were not simulated. With the supply
     power fixed they share the same nineteen units, so the gain line
     changes only through cell A's input loss, which an end cell of about
     four units would cut by about 0.8 dB at tt, while the middle cell of
     about eleven units keeps the Cmu loop and its stability bound.
   * Neutralising Cmu with a coil and a DC block from collector to base
     (350 to 1000 pH) was tried beyond the plan. It moved the band up and
     lowered the peak gain, and was dropped.

   The choice is the two-cell form with the unequal Norton transform left
   free, the shared bias and ten and nine units, tuned over the five
   corners and the two fast-HBT cold crossings with mu held above 1.09 at
   all seven, for the best mean S21 of tt, slow_cold and slow_hot.

10.4 Attempts on S21 and NF
   The rows s21 (at least 8 dB at every corner) and nf (at most 7 dB at
   every corner) are missed. Four tuned designs were recorded as tuning
   runs over the five corners.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - S21 tt, slow_cold, slow_hot, fast_cold, fast_hot
        - NF at the same corners
      * - 1, symmetric form, tuned for the least S21 of any corner
        - 7.64, 6.87, 4.62, 9.89, 8.12 dB
        - 8.23, 7.50, 9.57, 7.28, 9.19 dB
      * - 2, unit density 0.5 mA, 25 units, tuned at three corners
        - 8.35, 6.98, 3.44, 10.85 (mu 0.61), 8.85 dB
        - 8.13, 7.73, 10.37, 7.17, 9.09 dB
      * - 3, inner ends at 52.5 ohm, tt and fast corners held above
          8.25 dB
        - 8.30, 7.53, 5.25, 10.05, 8.77 dB (mu 0.67 at two crossings)
        - 8.03, 7.41, 9.50, 7.10, 8.96 dB
      * - 4, inner ends at 46 ohm, stable at the crossings (the design)
        - 7.76, 7.00, 5.00, 9.46, 8.03 dB
        - 7.16, 6.61, 8.78, 6.28, 8.06 dB

   Attempt 4 is the design. Its sign-off figures are in 10.10. The NF of
   the tuning runs takes the source at 290 K, as ``brand.noise`` now does
   (3.9). At tt the two cells give 56 % of the output noise, Rt1 12 % and
   the base-line coils 7 % (shares of the noise bench's listing, signoff
   run), so the noise figure follows the gain ahead of the collector line,
   which the budget does not have at the hot corners.

10.5 RF grounds past their resonance
   The K-band design's RF grounds and DC blocks are 20 to 36 um
   cap_rfcmim plates. At 60 GHz a 15 um plate reads 810 fF and a 20 um
   plate is already inductive (an AC run of the PDK model alone at tt),
   so the base line's RF grounds and Rt1's RF ground are made of 10 um
   plates (about 190 fF each at 60 GHz), and the DC blocks are 12.5 um,
   about -7 ohm at 60 GHz. The VDD decoupling keeps the K-band design's
   eight 20 um plates and its damping branch, since together they sit near
   series resonance and hold VDD at 0.06 to 0.2 ohm from 50 to 70 GHz (an
   AC run of that network alone).

10.6 Oscillation at the fast-HBT cold crossings
   Attempt 3 met every row at fast_cold, but tuning runs of the eight
   crossings gave mu of 0.67 at 58 GHz with fast HBTs and wcs
   passives at -40 C and 0.69 with slow MOS, fast HBTs and wcs passives,
   with S22 at -7.2 dB. The resistor corner sets it: with those HBTs at
   -40 C, bcs resistors gave mu 1.11 and wcs resistors 0.68 (tuning runs
   that changed the resistor and capacitor corners apart). Rt1 and Rt2
   were lowered from 83 and 60 ohm to 48 and 52 ohm and the circuit was
   tuned again with both crossings in the set. That cost 0.5 dB of S21
   at tt, and the NF at tt fell from 8.0 to 7.2 dB.

10.7 Cell bench servo
   The first cell bench held its base with an unbounded servo, and its
   operating point failed at slow_hot for eight units. The servo is now
   bounded with tanh, and every size converges at every corner.

10.8 Settling under a 60 GHz tone
   At the crossing of slow MOS with fast HBTs at -40 C the -30 dBm tone
   rectifies about 1 % of cell A's current, so a settling check that
   compared a window under the tone with one before it withheld the gain
   although the bias had settled (with the tone at -60 dBm the shift is
   0.002 %). The function bench judges settling on two windows before the
   tone, and prints the shift under it.

10.9 Cost of the wake-up bench
   The wake-up bench needs the same steps per period as the K-band bench,
   so its steps are 1.4 ps with the truncation error relaxed, and a run
   takes about 4 minutes of CPU a corner. Against 0.425 ps steps over the
   first 90 ns of a wake-up at tt, its 1 dB time came 0.35 ns early and its
   settled gain 0.07 dB low (runs of the deck cut to that stretch).

10.10 Sign-off of the variant
   ``signoff run signoff/brand60.toml`` on the schematics ends SIGNOFF OPEN,
   with these rows missed and listed in ``signoff/pending``: s21 (7.73,
   6.96 and 4.96 dB at tt, slow_cold and slow_hot, 9.42 and 8.00 dB at the
   fast corners), nf (7.10, 8.75 and 8.01 dB at tt, slow_hot and fast_hot,
   6.55 and 6.20 dB at the cold corners), the transient gain at tt and at
   the slow corners, which follows S21, and S21 over fifty seeds at tt
   (7.42 dB as mean less three sigma). Every other row is met at every
   corner, with mu at least 1.149 and the wake-up at most 39.3 ns.
   ``signoff run signoff/brand60_crossings.toml`` holds mu at least 1.104
   at the eight crossings and the wake-up at 40.4 ns at the crossing of
   slow MOS with fast HBTs at -40 C. Its S21, NF and transient gain rows
   are missed where the slow HBTs are (pending list). The planted fault,
   the base line's port-end coil left at the K-band value of 71.8 pH, is
   caught by the row s11 (S11 of -3.6 to -4.4 dB in tuning runs). Its
   first form left the first LX at its K-band 128.5 pH, which attempt 3
   showed as -5.8 dB of S11 at fast_cold but the final design only as
   -8.9 dB at worst (tuning runs), so the fault was moved to LS.
