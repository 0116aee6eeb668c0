# BRAND

BRAND is a band-pass distributed amplifier IP for IHP SG13G2. It gives at
least 8 dB of gain from 22 to 29 GHz between 50 ohm ports and rejects what
lies outside that band, as the receive front end of a K-band radar sensor.
Its base and collector lines are the mirror-symmetric dual Norton form of a
third-order Butterworth band-pass filter (20 to 32 GHz, centred at
25.3 GHz), so the 1.33 nH series coil of the canonical form becomes small
T-sections of coils and MIM capacitors. The two common-emitter gain cells
are rows of npn13G2 Nx 1 units, ten in cell A and nine in cell B, each
unit with a 5 ohm rppd ballast of its own. The bias block sets the unit
current by device ratio: IREF (PTAT) is scaled by an hv MOS mirror whose
2-bit trim switches 21, 23, 25 or 27 unit fingers, into a reference of two
units identical to the cells' units. A static enable pin EN switches the
whole amplifier off: the IREF pin opens, every bias net is held at a rail,
the off current is a few nA, and the gain is back within 1 dB of its final
value 31 to 76 ns after EN rises. In power-down the reference source may
stay on from any supply up to 3.3 V, and open trim pins read the nominal
code.

A Verilog-A model of the gain cell, `veriloga/brand_cell.va`, is fitted
at every corner to the extracted cells, with the nonlinearity of its
collector current, base current, base charge and Cmu. The amplifier built
from it meets the extracted circuit's S21 within 0.11 dB at 26 GHz, and its
IIP3 lies within 0.45 dB of the transistors' at every corner.

A second product, brand60_bpda, serves the 57 to 64 GHz radar band with
the same topology, pins, supply, corners and bias block. Its lines are
synthesised for 48.7 to 76.1 GHz with unequal turns ratios, so the cells'
inner nodes sit at 46 ohm, and its cells are again rows of ten and nine
units. It is built on its schematics and signed off at every corner and
crossing, and it is not drawn yet. It misses its S21 row at tt and the
slow corners and its noise figure row at tt and the hot corners (Section
1.1), because the gain that slow_hot would need takes mu below 1 at the
crossings of fast HBTs with wcs passives at -40 C.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure
at each corner, the trim, the supply power, the model and its parameters,
the power-down mode, and what changed from the canonical design, and why.

```
 RFIN -Cdc- a1 -LS-+-LX- C2' -LX-+-LS- b1 -[term_in: Rt1, RF ground]- VSS    base line
            |      LP            LP      |
            |   RF ground    RF ground   |
   [cell A: 10 units]           [cell B: 9 units]
            |  VE -Le- VSS               |  VE -Le- VSS
 VDD -[term_out: Rt2]- a2 -LS-+-LX- C2' -LX-+-LS- b2 -Rs-Cdc-+- RFOUT        collector line
                              LP            LP               Rp
                             VDD           VDD              VSS
 IREF, TRIM1, TRIM0, EN -> [bias: MOS mirror, two reference units] -> VB -> rhigh into each cell
```

The pins of the IP are listed below.

| Pin | Type | Level |
|---|---|---|
| RFIN, RFOUT | RF, 50 ohm | DC blocked on chip |
| IREF | current into the pin | 0.5 mA at 27 C, proportional to absolute temperature, at least 0.33 V below VDD (trim bench, every corner); open while EN is low, when the pin may stand anywhere from 0 to 3.3 V (the hv rating), so the source may run from VDD or a 3.3 V domain; currents under 10 uA within 1 us of EN falling |
| TRIM1, TRIM0 | static CMOS | 0 or VDD, code 2 (TRIM1 high, TRIM0 low) is nominal; open pins read code 2 through weak pulls that draw under 0.1 uA from a pin driven against them |
| EN | static CMOS | VDD for on, 0 or open for power-down; weak pull-down and 0.5 pF inside |
| VDD | supply | 1.40 V, 1.33 to 1.47 V |
| VSS | ground | |

The leaf blocks are drawn by `layout/brand_layout.py` and signed off one by
one. Their own pins are listed below.

| Block | Pins | Contents |
|---|---|---|
| brand_cell_a | IN OUT VB VE VSS | ten npn13G2 Nx 1 units in a row with their ballasts into the emitter plane VE, rhigh base feed, pads at IN and OUT returned to VSS |
| brand_cell_b | IN OUT VB VE VSS | the same row with nine units |
| brand_bias | IREF TRIM1 TRIM0 EN VB VDD VSS | hv NMOS and PMOS mirror with the trim fingers, two reference units with dummies, VB decoupling, and the enable: EN buffer, PMOS series switch from IREF with its clamp, the switch gate's rhigh to the pin with its pull-down, PGATE pull-up and VB pull-down, and weak pulls on TRIM1 and TRIM0 |
| brand_term_in | IN VSS | Rt1, two rppd bars, with its cap_rfcmim RF ground |
| brand_term_out | IN VDD VSS | Rt2, two rppd bars |

Each block has three views: its xschem schematic, its GDS and its LEF
abstract (`build/gds/CELL.gds` and `build/lef/CELL.lef`, written by `make
layout`). The LEF gives the outline as a block, each port as a pin on the
metal of its label, and every other drawn metal as an obstruction.

Each cell's emitter return VE reaches VSS through 3 pH in the top level,
the drawn plane and its strap to the VSS grid, with a 4 ohm rppd across it
that damps the return's resonance with its plane near 230 GHz.

## 1. Results

The table below gives the worst figure of each row over the five corners
of `signoff/brand.limits.toml` (tt, slow_cold, slow_hot, fast_cold,
fast_hot), all from one `signoff run signoff/brand.toml` (run by `make
test`) on the extracted core: every leaf block is simulated from its drawn
layout, extracted by Magic with capacitance only (the bias block's MOS
fingers that share their nets joined into one device each, as
`brand/fingers.py` does), with the trim at code 2.
The rows marked "signoff run, model" come from the model bench of the same
run, which fits the gain-cell model to the extracted cells at each corner
and compares the amplifier built from it with the extracted circuit.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| S21, least from 22 to 29 GHz | at least 8 dB | 9.11 dB | slow_hot | signoff run, extracted | met |
| S21 over mismatch, 10 fixed seeds | at least 8 dB | 10.06 dB | tt | signoff run, extracted | met |
| S11, greatest from 22 to 29 GHz | at most -8 dB | -9.39 dB | slow_hot | signoff run, extracted | met |
| S22, greatest from 22 to 29 GHz | at most -8 dB | -12.54 dB | fast_hot | signoff run, extracted | met |
| Rejection at 10 GHz | at least 20 dB | 31.9 dB | slow_hot | signoff run, extracted | met |
| Rejection at 50 GHz | at least 20 dB | 23.2 dB | fast_hot | signoff run, extracted | met |
| Stability factor mu, 1 to 80 GHz | at least 1.05 | 1.161 | slow_hot | signoff run, extracted | met |
| Noise figure at 26 GHz | at most 7 dB | 5.69 dB | fast_hot | signoff run, extracted | met |
| Supply power | at most 21 mW | 19.98 mW | tt | signoff run, extracted | met |
| Transient gain at 26 GHz, tt | at least 8 dB | 11.00 dB | tt | signoff run, extracted | met |
| Transient gain at 26 GHz | at least 8 dB | 9.81 dB | slow_hot | signoff run, extracted | met |
| In-band ripple (stretch) | at most 1.5 dB | 1.23 dB | slow_hot | signoff run, extracted | met |
| Model S21 at 26 GHz against the circuit | at most 1 dB | 0.101 dB | fast_cold | signoff run, model | met |
| IIP3 of the model at 26 GHz (stretch) | at least -10 dBm | -2.92 dBm | fast_cold | signoff run, model | met |
| S21 over fifty seeds, mean less three sigma (project row) | at least 8 dB | 9.70 dB | tt | signoff run, extracted | met |
| Stability factor mu, 80 to 400 GHz (project row) | at least 1.05 | 1.125 | fast_hot | signoff run, extracted | met |
| VDD node impedance at 25.3 GHz (project row) | at most 2 ohm | 1.03 ohm | fast_hot | signoff run, extracted | met |
| Rejection below the band, 1 to 10 GHz (project row) | at least 15 dB | 20.7 dB | fast_hot | signoff run, extracted | met |
| Trim codes against their design values (project row) | at most 2 % | 0.87 % | slow_hot | signoff run, extracted | met |
| Fitted gm of cell B over cell A (project row) | 0.88 to 0.92 | 0.908 | fast_cold | signoff run, model | met |
| Off current, EN low, reference disabled (project row) | at most 1 uA at tt, 10 uA | 0.0015 uA at tt, 0.023 uA | fast_hot | signoff run, extracted | met |
| Off current, EN low, reference on, code 3 (project row) | at most 10 uA | 0.023 uA | fast_hot | signoff run, extracted | met |
| Off current, EN open (project row) | at most 10 uA | 0.023 uA | fast_hot | signoff run, extracted | met |
| Isolation with EN low, 22 to 29 GHz (project row) | at most -15 dB | -16.56 dB | slow_hot | signoff run, extracted | met |
| Wake-up to within 1 dB of the final gain (project row) | at most 150 ns | 69.7 ns | slow_cold | signoff run, extracted | met |
| Final gain of a second wake-up against the first (project row) | at most 0.1 dB | 0.0001 dB | tt | signoff run, extracted | met |
| Cell current at EN = 0.3 VDD (project row) | at most 1 % | under 3e-6 % | slow_hot | signoff run, extracted | met |
| Cell current at EN = 0.7 VDD (project row) | 0.99 to 1.01 | 1.0000 | tt | signoff run, extracted | met |
| Off current, EN low, reference on from 3.3 V, code 3 (project row) | at most 10 uA | 0.025 uA | fast_hot | signoff run, extracted | met |
| Cell current after a VDD ramp with EN high and the reference on 3.3 V, against the reference on VDD (project row) | at most 1 % | 0.0003 % | slow_hot | signoff run, extracted | met |
| Entry into power-down, until VDD and reference currents stay under 10 uA (project row) | at most 1 us | 0.244 us | slow_hot | signoff run, extracted | met |
| Wake-up with the reference on 3.3 V, from a 5 us power-down (project row) | at most 150 ns | 45.8 ns | tt | signoff run, extracted | met |
| Cell current with both trim pins open against code 2 (project row) | at most 0.5 % | 0.0001 % | fast_hot | signoff run, extracted | met |
| Current of a trim pin's pull into a drive held against it (project row) | at most 0.1 uA | 0.057 uA | slow_hot | signoff run, extracted | met |
| Switch gate resistor's current as a share of IREF (project row) | at most 0.5 % | 0.19 % | fast_cold | signoff run, extracted | met |

The crossings of the ranges that the first cut failed, or that stay
within 0.5 dB of a limit, are held by `signoff run signoff/crossings.toml`
on the same extracted core. Its worst figures follow.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21, least from 22 to 29 GHz | at least 8 dB | 8.59 dB | slow devices, fast passives, 105 C | met |
| S21 over fifty seeds, mean less three sigma (project row) | at least 8 dB | 8.16 dB | slow devices, fast passives, 105 C | met |
| Noise figure at 26 GHz | at most 7 dB | 6.48 dB | slow devices, fast passives, 105 C | met |
| Transient gain at 26 GHz | at least 8 dB | 8.64 dB | slow devices, fast passives, 105 C | met |
| Trim codes against their design values | at most 2 % | 0.87 % | fast MOS, slow HBT, 105 C | met |
| Stability factor mu, 1 to 80 GHz | at least 1.05 | 1.087 | fast devices, slow passives, -40 C | met |
| Wake-up to within 1 dB (project row) | at most 150 ns | 76.1 ns | slow MOS, fast HBT, -40 C | met |
| Entry into power-down (project row) | at most 1 us | 0.296 us | fast devices, slow passives, 105 C | met |

Each drawn block has a configuration of its own (DRC with the kit's deck,
LVS, extraction, the check of its LEF against the layout and one row that
a layout slip moves), and each ends
`SIGNOFF PASS`.

| Block | Row at tt | Design value, extracted | Window |
|---|---|---|---|
| brand_cell_a | input and output capacitance in circuit at 26 GHz | 240.2 and 209.5 fF | 3 % |
| brand_cell_b | input and output capacitance in circuit at 26 GHz | 234.1 and 165.2 fF | 3 % |
| brand_bias | code-2 current of a replica unit, resistance extracted | 0.6883 mA | 2 % |
| brand_term_in | real part at 22 and 29 GHz | 71.5 and 70.4 ohm | 3 % |
| brand_term_out | real part at 22 and 29 GHz | 60.0 and 59.2 ohm | 3 % |

### 1.1 60 GHz variant

The variant's rows are the project's own, with the K-band limits over 57 to
64 GHz, in `signoff/brand60.toml` (five corners) and
`signoff/brand60_crossings.toml` (the eight crossings). Every figure below
is the worst of its corners from `signoff run` of those configurations on
the schematics, marked "schematic", since the variant is not drawn yet.
Each cell carries an estimated 2 pH emitter return. The rows that are
missed stand in `signoff/pending` with their reasons, and the runs
therefore end `SIGNOFF OPEN`.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| S21, least from 57 to 64 GHz | at least 8 dB | 4.96 dB | slow_hot | signoff run, schematic | missed at tt (7.73), slow_cold and slow_hot |
| S11, greatest from 57 to 64 GHz | at most -8 dB | -10.99 dB | fast_hot | signoff run, schematic | met |
| S22, greatest from 57 to 64 GHz | at most -8 dB | -11.39 dB | fast_cold | signoff run, schematic | met |
| Rejection at 24 GHz | at least 20 dB | 43.1 dB | slow_hot | signoff run, schematic | met |
| Rejection at 120 GHz | at least 20 dB | 24.8 dB | fast_hot | signoff run, schematic | met |
| Noise figure at 60 GHz | at most 7 dB | 8.75 dB | slow_hot | signoff run, schematic | missed at tt (7.10), slow_hot and fast_hot |
| Stability factor mu, 1 to 200 GHz | at least 1.05 | 1.149 | slow_hot | signoff run, schematic | met |
| Stability factor mu, 200 to 400 GHz | at least 1.05 | 1.133 | fast_hot | signoff run, schematic | met |
| Supply power | at most 21 mW | 19.97 mW | tt | signoff run, schematic | met |
| Transient gain at 60 GHz, tt | at least 8 dB | 7.76 dB | tt | signoff run, schematic | missed |
| Transient gain at 60 GHz | at least 8 dB | 5.53 dB | slow_hot | signoff run, schematic | missed at tt, slow_cold and slow_hot |
| S21 over fifty seeds, mean less three sigma | at least 8 dB | 7.42 dB | tt | signoff run, schematic | missed |
| Wake-up to within 1 dB | at most 150 ns | 39.3 ns | slow_cold | signoff run, schematic | met |
| In-band ripple (stretch) | at most 1.5 dB | 0.68 dB | slow_hot | signoff run, schematic | met |
| Stability factor mu at the crossings | at least 1.05 | 1.104 | fast devices, slow passives, -40 C | signoff run, schematic | met |
| Wake-up at the slow-MOS, fast-HBT cold crossing | at most 150 ns | 40.4 ns | slow MOS, fast HBT, -40 C | signoff run, schematic | met |

The variant's block diagram is the K-band one above with the blocks
brand60_cell_a, brand60_cell_b, brand60_term_in and brand60_term_out. Its
planted fault, `tests/faults/brand60_base_coil_kband.patch`, leaves the
base line's port-end coil at its K-band value, and the row s11 catches it.

The plots in `doc/plots` are made by `make plots`. Each names the run
that it shows.

| Plot | Shows | Run |
|---|---|---|
| `sparam_tt.png` | S21, S11 and S22 at tt, 0.5 to 60 GHz | signoff run, extracted |
| `s21_corners.png` | S21 over the corners | signoff run, extracted |
| `sparam_corners.png` | S21, S11 and S22 over the corners with their limits | signoff run, extracted |
| `mu_frequency.png` | stability factors mu (load side) and mu' (source side), 1 to 80 GHz, every corner | signoff run, extracted |
| `s21_mismatch.png` | histogram of the least S21 from 22 to 29 GHz over the fifty seeds of the s21_mismatch_50 row | signoff run, extracted |
| `nf_frequency.png` | noise figure from 18 to 36 GHz, every corner | `make noise-sweep`, extracted |
| `model_s21.png` | S21 from 22 to 29 GHz of the extracted circuit and of the model amplifier, every corner | signoff run, model |
| `wake.png` | gain of a 26 GHz tone after EN rises, at tt, slow_cold and fast_hot | signoff run, extracted |
| `layout.png` | the drawn blocks | `make layout` |
| `brand60_sparam_corners.png` | the 60 GHz variant's S21, S11, S22 and mu over the corners | signoff run of `signoff/brand60.toml`, schematic |

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. The
run ends `SIGNOFF OPEN` while any row or part stands in
`signoff/pending`, which lists each one with its reason.

## 2. Use

Two commands do all the set-up and checks.

| Command | Does |
|---|---|
| `make` | builds the netlists from the schematics, draws the blocks, extracts the bias block, checks the synthesised values, and prints every bench at tt side by side (1 min 35 s from a clean clone on 8 cores) |
| `make test` | runs the unit tests and `signoff run` on each configuration in `signoff/` (all at once, one log each), then prints `signoff/pending` |

The other targets are listed below. Their results are committed in
`doc/results` with the run that made them.

| Target | Does |
|---|---|
| `make layout` | runs `layout/brand_layout.py` in KLayout and writes `build/gds/CELL.gds` for every drawn block, and beside it the block's LEF abstract `build/lef/CELL.lef` |
| `make crossings` | the shortest bench of each block at the eight crossings of the ranges (`doc/results/crossings.txt`), then the 60 GHz variant's sparam, noise, power and function benches at the same crossings (`make crossings60`, `doc/results/brand60_crossings.txt`) |
| `make typical60` | every bench of the 60 GHz variant at tt side by side, on its schematics |
| `make mismatch` | S21 and NF over two hundred seeds at tt and slow_hot, and fifty seeds at tt with the reference's mismatch on and off (`doc/results/mismatch.txt`) |
| `make cell-y21` | the cell transadmittance against current at every corner (`doc/results/cell_y21.txt`) |
| `make cell60` | the 60 GHz cell budget: \|Y21\|, capacitance in circuit and own input and output loss at 60 GHz for 6 to 12 units at 0.5, 0.65 and 0.85 mA a unit, every corner (`doc/results/brand60_cell.txt`) |
| `make trim-corners` | the trim bench at every corner |
| `make trim-s21` | S21, S11, S22 and supply current at tt for each trim code 0 to 3 (`doc/results/trim_s21.txt`) |
| `make noise-sweep` | the noise figure from 18 to 36 GHz in 1 GHz steps at every corner (`doc/results/nf_sweep.txt`) |
| `make touchstone` | the sparam bench at every corner, copied to `build/touchstone/brand_CORNER.s2p` (0.5 to 90 GHz, 50 ohm, trim code 2) for system simulation, not committed |
| `make model-records` | the model amplifier's 1 dB compression at 26 GHz and IIP3 from 22 to 29 GHz at tt, slow_cold, slow_hot and fast_cold; fast_hot's compression run stops at -8 dBm (`doc/results/model_records.txt`) |
| `make iip3-circuit` | the same two-tone test on the extracted amplifier at every corner, beside the model's IIP3 (`doc/results/iip3_circuit.txt`) |
| `make wake` | the wake-up bench at tt, slow_cold and fast_hot, about 90 s |
| `make wake-high` | the same with the reference on a 3.3 V domain and a 5 us power-down before each wake-up (`doc/results/wake_high.txt`) |
| `make plots` | the plots in `doc/plots` from the last sign-off run, `doc/results/nf_sweep.txt` and the GDS |

`python3 -m brand.synth` prints the filter synthesis of every variant and
rewrites `spice/brand_values.spice` and `spice/brand60_values.spice`
(`--variant brand60` limits it to one). `make values` checks both.

## 3. Tools

| Tool | Use |
|---|---|
| `signoff` | the sign-off command: runs the benches at every corner and holds each figure to its limit, and runs DRC, LVS and extraction of the drawn blocks |
| IHP SG13G2 PDK (`$PDK_ROOT/ihp-sg13g2`) | device models, xschem symbols, KLayout PCells and DRC deck |
| ngspice 45 | every bench |
| xschem | netlists of the leaf blocks |
| KLayout 0.30 | the layout script, and the layout plot through its Python module |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| OpenVAF | compiles the gain-cell model to `build/brand_cell.osdi` (`make model`, part of `make setup`) |
| Python 3.11 with scikit-rf 2.3.0, NumPy 2.4.6, SciPy 1.17.1, matplotlib 3.11.2 and pytest 9.2.0 | synthesis, measurement, the model fit, plots and tests |
| GNU make | the commands above |

`.ci/run` installs the Python packages and the Debian packages it uses,
checks that the machine tools are on `PATH`, and runs `make test`.

## 4. Contents

| Folder | Holds |
|---|---|
| `xschem/` | leaf blocks and symbols: `brand_cell_a`, `brand_cell_b`, `brand_bias`, `brand_term_in`, `brand_term_out`, and the 60 GHz variant's `brand60_cell_a`, `brand60_cell_b`, `brand60_term_in`, `brand60_term_out` |
| `spice/` | top levels `brand_bpda.spice` and `brand60_bpda.spice`, coil model with its Q frequency set by each instance, synthesised values of both designs (generated) |
| `layout/` | `brand_layout.py`, the KLayout script that draws the five leaf blocks |
| `veriloga/` | `brand_cell.va`, the gain-cell model |
| `benches/` | ngspice testbenches of the amplifier and of each drawn block, and the decks of the model bench |
| `brand/` | synthesis, S-parameter, noise, mismatch and wake-up figures, the model fit and its bench, the bias block's MOS fingers joined in its extracted netlist, tables of the recorded runs, plots |
| `tests/` | unit tests, `tests/cases` for inputs the project writes, `tests/faults` for planted faults |
| `signoff/` | configurations (amplifier, crossings, one for each drawn block, and the 60 GHz variant's own two, `brand60.toml` and `brand60_crossings.toml`), the shared library, bench and corner files and the variant's own, the copy of the locked limits, pending list, and under `signoff/records/` the configurations of recorded runs, which CI does not run |
| `doc/` | design review table, design notes, plots, recorded results |
