* ----------------------------------------------------------------------------
* brand60_bpda.spice    BRAND 60 GHz band-pass distributed amplifier, top level
* ----------------------------------------------------------------------------
* Needs brand60_values.spice and brand_coil.spice, and the leaf cells
* brand60_cell_a, brand60_cell_b, brand_bias, brand60_term_in and
* brand60_term_out.
*
*  RFIN -Cdc- a1 -LS-+-LX- C2' -LX-+-LS- b1 -Rt1-||- VSS
*                    LP            LP
*                   RFG           RFG
*  VDD  -Rt2- a2 -LS-+-LX- C2' -LX-+-LS- b2 -Rs-Cdc-+- RFOUT
*                    LP            LP              Rp
*                   VDD           VDD              VSS

* Each line runs from the port end at 50 ohm to the inner end at 46 ohm,
* where cell B's base with Rt1 and cell A's collector with Rt2 sit. Values
* start from the Norton form of brand60_values.spice and were tuned in
* circuit over the five corners and the two crossings of fast HBTs with wcs
* passives at -40 C, with mu held above 1.09 at all seven. Each LP came out
* 30 % long because its RF ground is still capacitive at 60 GHz, and each LX
* 19 % short and C2' 34 % large, which take up the feed inductance of C2'.
.subckt brand60_bpda RFIN RFOUT IREF TRIM1 TRIM0 EN VDD VSS
+ ls_port=29.4p  lp_port=38.4p  lx_port=46.9p
+ ls_inner=26.0p lp_inner=36.9p lx_inner=47.8p
+ c2=6.59u       cdc=12.5u
+ rs_w=104u      rp_l=1.30u
+ le_a=2p        le_b=2p        fq={synth60_fq}

* ----------------------------------------------------------------------------
* Base line
* ----------------------------------------------------------------------------

* DC block, about -7 ohm of reactance at 60 GHz (an AC run of the PDK model
* alone), small beside the 50 ohm port
XCIN   RFIN a1    VSS cap_rfcmim w={cdc} l={cdc} wfeed=5u

XLSB1  a1   nb1       brand_coil l={ls_port}  fq={fq}
XLPB1  nb1  gb1       brand_coil l={lp_port}  fq={fq}
XLXB1  nb1  mb1       brand_coil l={lx_port}  fq={fq}
XC2B   mb1  mb2   VSS cap_rfcmim w={c2} l={c2} wfeed=5u
XLXB2  mb2  nb2       brand_coil l={lx_inner} fq={fq}
XLPB2  nb2  gb2       brand_coil l={lp_inner} fq={fq}
XLSB2  nb2  b1        brand_coil l={ls_inner} fq={fq}

* RF grounds of 10 um plates, because a 20 um plate is past its series
* resonance at 60 GHz
XGB1A  gb1  VSS   VSS cap_rfcmim w=10u l=10u wfeed=5u
XGB1B  gb1  VSS   VSS cap_rfcmim w=10u l=10u wfeed=5u
XGB1C  gb1  VSS   VSS cap_rfcmim w=10u l=10u wfeed=5u
XGB1D  gb1  VSS   VSS cap_rfcmim w=10u l=10u wfeed=5u
XGB2A  gb2  VSS   VSS cap_rfcmim w=10u l=10u wfeed=5u
XGB2B  gb2  VSS   VSS cap_rfcmim w=10u l=10u wfeed=5u
XGB2C  gb2  VSS   VSS cap_rfcmim w=10u l=10u wfeed=5u
XGB2D  gb2  VSS   VSS cap_rfcmim w=10u l=10u wfeed=5u

XTIN   b1   VSS       brand60_term_in

* ----------------------------------------------------------------------------
* Collector line
* ----------------------------------------------------------------------------

XTOUT  a2   VDD   VSS brand60_term_out

XLSC1  a2   nc1       brand_coil l={ls_inner} fq={fq}
XLPC1  nc1  VDD       brand_coil l={lp_inner} fq={fq}
XLXC1  nc1  mc1       brand_coil l={lx_inner} fq={fq}
XC2C   mc1  mc2   VSS cap_rfcmim w={c2} l={c2} wfeed=5u
XLXC2  mc2  nc2       brand_coil l={lx_port}  fq={fq}
XLPC2  nc2  VDD       brand_coil l={lp_port}  fq={fq}
XLSC2  nc2  b2        brand_coil l={ls_port}  fq={fq}

* Output damping, about 2 ohm in series and 400 ohm to VSS. It holds mu
* above 1.1 where the lines turn reactive near 200 GHz.
XRS    b2   od    VSS rppd w={rs_w} l=0.5u
XCOUT  od   RFOUT VSS cap_rfcmim w={cdc} l={cdc} wfeed=5u
XRP    RFOUT VSS  VSS rppd w=1u l={rp_l}

* ----------------------------------------------------------------------------
* Gain cells and bias
* ----------------------------------------------------------------------------

XA     a1   a2   vb   ea   VSS brand60_cell_a
XB     b1   b2   vb   eb   VSS brand60_cell_b

* Emitter returns, estimated before drawing at 2 pH each, about the plane
* that the K-band cells draw. Each pH costs about 0.3 dB of S21 at 60 GHz.
XLEA   ea   VSS       brand_coil l={le_a} fq={fq}
XLEB   eb   VSS       brand_coil l={le_b} fq={fq}
* A 4 ohm rppd across each return, kept from the K-band design, where it
* damps the return's resonance with the cell's emitter plane near 230 GHz
XRVEA  ea   VSS   VSS rppd w=50u l=0.5u
XRVEB  eb   VSS   VSS rppd w=50u l=0.5u

XBIAS  IREF TRIM1 TRIM0 EN vb VDD VSS brand_bias

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------

* The K-band design's decoupling. Its 20 um plates sit near their series
* resonance at 60 GHz, so with the damping branch below VDD stays at 0.06 to
* 0.2 ohm from 50 to 70 GHz (an AC run of this network alone), the RF ground
* of the collector line's LP legs.
XDEC1  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC2  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC3  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC4  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC5  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC6  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC7  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u
XDEC8  VDD  VSS   VSS cap_rfcmim w=20u l=20u wfeed=10u

* 8 ohm with 17 pF damps the resonance of the decoupling with the supply
* feed near 4 GHz, as in the K-band design
XDMPR  VDD  vdmp  VSS rppd w=25u l=0.5u
XDMPC1 vdmp VSS   VSS cap_rfcmim w=75u l=75u wfeed=10u
XDMPC2 vdmp VSS   VSS cap_rfcmim w=75u l=75u wfeed=10u

.ends brand60_bpda
