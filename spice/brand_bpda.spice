* ----------------------------------------------------------------------------
* brand_bpda.spice    BRAND band-pass distributed amplifier, top level
* ----------------------------------------------------------------------------
* Needs brand_values.spice and brand_coil.spice, and the leaf cells
* brand_cell_a, brand_cell_b, brand_bias, brand_term_in and brand_term_out.
*
* Both lines are the dual Norton form of one third-order Butterworth
* band-pass filter. Cell A senses a1 and drives a2, cell B senses b1 and
* drives b2, so each path holds one whole filter.
*
*  RFIN -Cdc- a1 -LS-+-LX- C2' -LX-+-LS- b1 -Rt1-||- VSS
*                    LP            LP
*                   RFG           RFG
*  VDD  -Rt2- a2 -LS-+-LX- C2' -LX-+-LS- b2 -Rs-Cdc-+- RFOUT
*                    LP            LP              Rp
*                   VDD           VDD              VSS

* The coil values and C2' start from the Norton form in brand_values.spice
* and are tuned in circuit over the five corners and six crossings at once,
* with the drawn blocks extracted. Each LP is longer than the Norton 74.6 pH
* because its RF ground is still capacitive at 25.3 GHz. The base-line LX
* came out 16 % above the Norton 128.5 pH in that tuning.
.subckt brand_bpda RFIN RFOUT IREF TRIM1 TRIM0 EN VDD VSS
+ lp_base=102.6p lp_coll=109.3p ls_coll=76.3p lx_coll=125.6p
+ ls_base=71.8p  lx_base=149.6p
+ c2_base=9.080u c2_coll=9.310u rs_w=100u rp_l=1.4u
+ le_a=3p       le_b=3p

* ----------------------------------------------------------------------------
* Base line
* ----------------------------------------------------------------------------

* DC block, 1.35 pF, whose reactance nearly cancels its feed inductance
XCIN   RFIN a1    VSS cap_rfcmim w=30u l=30u wfeed=10u

XLSB1  a1   nb1       brand_coil l={ls_base}
XLPB1  nb1  gb1       brand_coil l={lp_base}
XLXB1  nb1  mb1       brand_coil l={lx_base}
XC2B   mb1  mb2   VSS cap_rfcmim w={c2_base} l={c2_base}
XLXB2  mb2  nb2       brand_coil l={lx_base}
XLPB2  nb2  gb2       brand_coil l={lp_base}
XLSB2  nb2  b1        brand_coil l={ls_base}

* Own RF grounds keep the two bases DC independent. Four small plates
* each, because one large plate adds about 1 ohm in series with LP.
XGB1A  gb1  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XGB1B  gb1  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XGB1C  gb1  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XGB1D  gb1  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XGB2A  gb2  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XGB2B  gb2  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XGB2C  gb2  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XGB2D  gb2  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u

XTIN   b1   VSS       brand_term_in

* ----------------------------------------------------------------------------
* Collector line
* ----------------------------------------------------------------------------

XTOUT  a2   VDD   VSS brand_term_out

XLSC1  a2   nc1       brand_coil l={ls_coll}
XLPC1  nc1  VDD       brand_coil l={lp_coll}
XLXC1  nc1  mc1       brand_coil l={lx_coll}
XC2C   mc1  mc2   VSS cap_rfcmim w={c2_coll} l={c2_coll}
XLXC2  mc2  nc2       brand_coil l={lx_coll}
XLPC2  nc2  VDD       brand_coil l={lp_coll}
XLSC2  nc2  b2        brand_coil l={ls_coll}

* Output damping on either side of the DC block. Rs (about 2 ohm) and Rp
* (about 430 ohm) keep RFOUT lossy where the lines are reactive, below the
* band and above it. Rs costs gain at every frequency and Rp mostly below
* the band, so most of the damping sits in Rp, which holds the gain of slow
* HBTs at 105 C with mu at about 1.09 at the stability crossing.
XRS    b2   od    VSS rppd w={rs_w} l=0.5u
XCOUT  od   RFOUT VSS cap_rfcmim w=30u l=30u wfeed=10u
XRP    RFOUT VSS  VSS rppd w=1u l={rp_l}

* ----------------------------------------------------------------------------
* Gain cells and bias
* ----------------------------------------------------------------------------

XA     a1   a2   vb   ea   VSS brand_cell_a
XB     b1   b2   vb   eb   VSS brand_cell_b

* Emitter return of each cell: its drawn plane (2.0 and 1.7 pH, as the layout
* script estimates them) and the strap from VE to the VSS grid, sized to make
* 3 pH in all. Each pH less costs about 0.1 of mu at the stability crossing.
XLEA   ea   VSS       brand_coil l={le_a}
XLEB   eb   VSS       brand_coil l={le_b}

* Each emitter return resonates with the capacitance of its plane near
* 230 GHz, and above that the cell sees a capacitive emitter, whose negative
* input resistance made the amplifier oscillate at fast_cold. A 4 ohm rppd
* across each return damps it and costs under 0.1 dB in band.
XRVEA  ea   VSS   VSS rppd w=50u l=0.5u
XRVEB  eb   VSS   VSS rppd w=50u l=0.5u

XBIAS  IREF TRIM1 TRIM0 EN vb VDD VSS brand_bias

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------

* 4.8 pF in small plates, to keep the series resistance and feed
* inductance of the collector line's RF ground low
XDEC1  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC2  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC3  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC4  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC5  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC6  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC7  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC8  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u

* The decoupling resonates with the supply feed near 4 GHz (0.3 nH with
* 4.8 pF), which gave S21 a +4 dB spur there. An 8 ohm series R with 17 pF
* damps it at about sqrt(L/C) of the resonance.
XDMPR  VDD  vdmp  VSS rppd w=25u l=0.5u
XDMPC1 vdmp VSS   VSS cap_rfcmim w=75u l=75u wfeed=10u
XDMPC2 vdmp VSS   VSS cap_rfcmim w=75u l=75u wfeed=10u

.ends brand_bpda
