v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
brand_bias.sch    Cell bias reference with two-bit trim
----------------------------------------------------------------} -700 -1020 0 0 0.3 0.3 {}
C {ipin.sym} -680 -900 0 0 {name=p1 lab=IREF}
C {ipin.sym} -680 -870 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -680 -840 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -680 -720 0 0 {name=p7 lab=EN}
C {opin.sym} -680 -810 0 0 {name=p4 lab=VB}
C {iopin.sym} -680 -780 0 0 {name=p5 lab=VDD}
C {iopin.sym} -680 -750 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -620 0 0 {name=M9
model=sg13_hv_pmos
w=320u
l=1u
ng=16
m=1
as=66.8p
ad=60.8p
ps=366.7u
pd=326.1u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -20 -650 -20 -670 {lab=VDD}
C {lab_pin.sym} -20 -670 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -20 -590 -20 -570 {lab=PGATE}
C {lab_pin.sym} -20 -570 0 1 {name=l2 sig_type=std_logic lab=PGATE}
N -60 -620 -80 -620 {lab=PGATE}
C {lab_pin.sym} -80 -620 0 0 {name=l3 sig_type=std_logic lab=PGATE}
N -20 -620 0 -620 {lab=VDD}
C {lab_pin.sym} 0 -620 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -620 0 0 {name=M10
model=sg13_hv_pmos
w=1600u
l=1u
ng=80
m=1
as=310p
ad=304p
ps=1671u
pd=1630u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 260 -650 260 -670 {lab=VDD}
C {lab_pin.sym} 260 -670 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 260 -590 260 -570 {lab=VB}
C {lab_pin.sym} 260 -570 0 1 {name=l6 sig_type=std_logic lab=VB}
N 220 -620 200 -620 {lab=PGATE}
C {lab_pin.sym} 200 -620 0 0 {name=l7 sig_type=std_logic lab=PGATE}
N 260 -620 280 -620 {lab=VDD}
C {lab_pin.sym} 280 -620 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {PMOS mirror, 16 and 80 fingers 20/1
The ratio of 5 lifts the trimmed current to the reference, 1.25 mA at code 2 and 27 C.
Wide enough to run near weak inversion, so VDD less VB stays 0.25 V above vdsat at
slow_cold, code 3, and the gate leaves the NMOS outputs 0.39 V of drain voltage.} -360 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -280 0 0 {name=M1
model=sg13_hv_nmos
w=400u
l=2u
ng=50
m=1
as=78.4p
ad=76p
ps=435.6u
pd=419u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -360 -310 -360 -330 {lab=NGATE}
C {lab_pin.sym} -360 -330 0 1 {name=l9 sig_type=std_logic lab=NGATE}
N -360 -250 -360 -230 {lab=SOURCE0}
C {lab_pin.sym} -360 -230 0 1 {name=l10 sig_type=std_logic lab=SOURCE0}
N -400 -280 -420 -280 {lab=NGATE}
C {lab_pin.sym} -420 -280 0 0 {name=l11 sig_type=std_logic lab=NGATE}
N -360 -280 -340 -280 {lab=VSS}
C {lab_pin.sym} -340 -280 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -120 0 0 {name=M2
model=sg13_hv_nmos
w=200u
l=0.45u
ng=50
m=1
as=39.2p
ad=38p
ps=227.6u
pd=219u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -360 -150 -360 -170 {lab=SOURCE0}
C {lab_pin.sym} -360 -170 0 1 {name=l13 sig_type=std_logic lab=SOURCE0}
N -360 -90 -360 -70 {lab=VSS}
C {lab_pin.sym} -360 -70 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -400 -120 -420 -120 {lab=VDD}
C {lab_pin.sym} -420 -120 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -360 -120 -340 -120 {lab=VSS}
C {lab_pin.sym} -340 -120 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -280 0 0 {name=M3
model=sg13_hv_nmos
w=168u
l=2u
ng=21
m=1
as=33.12p
ad=33.12p
ps=184.3u
pd=184.3u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -100 -310 -100 -330 {lab=PGATE}
C {lab_pin.sym} -100 -330 0 1 {name=l17 sig_type=std_logic lab=PGATE}
N -100 -250 -100 -230 {lab=SOURCE1}
C {lab_pin.sym} -100 -230 0 1 {name=l18 sig_type=std_logic lab=SOURCE1}
N -140 -280 -160 -280 {lab=NGATE}
C {lab_pin.sym} -160 -280 0 0 {name=l19 sig_type=std_logic lab=NGATE}
N -100 -280 -80 -280 {lab=VSS}
C {lab_pin.sym} -80 -280 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -120 0 0 {name=M4
model=sg13_hv_nmos
w=84u
l=0.45u
ng=21
m=1
as=16.56p
ad=16.56p
ps=96.28u
pd=96.28u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -100 -150 -100 -170 {lab=SOURCE1}
C {lab_pin.sym} -100 -170 0 1 {name=l21 sig_type=std_logic lab=SOURCE1}
N -100 -90 -100 -70 {lab=VSS}
C {lab_pin.sym} -100 -70 0 1 {name=l22 sig_type=std_logic lab=VSS}
N -140 -120 -160 -120 {lab=VDD}
C {lab_pin.sym} -160 -120 0 0 {name=l23 sig_type=std_logic lab=VDD}
N -100 -120 -80 -120 {lab=VSS}
C {lab_pin.sym} -80 -120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -280 0 0 {name=M5
model=sg13_hv_nmos
w=16u
l=2u
ng=2
m=1
as=5.44p
ad=3.04p
ps=33.36u
pd=16.76u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 -310 160 -330 {lab=PGATE}
C {lab_pin.sym} 160 -330 0 1 {name=l25 sig_type=std_logic lab=PGATE}
N 160 -250 160 -230 {lab=SOURCE2}
C {lab_pin.sym} 160 -230 0 1 {name=l26 sig_type=std_logic lab=SOURCE2}
N 120 -280 100 -280 {lab=NGATE}
C {lab_pin.sym} 100 -280 0 0 {name=l27 sig_type=std_logic lab=NGATE}
N 160 -280 180 -280 {lab=VSS}
C {lab_pin.sym} 180 -280 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -120 0 0 {name=M6
model=sg13_hv_nmos
w=8u
l=0.45u
ng=2
m=1
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 -150 160 -170 {lab=SOURCE2}
C {lab_pin.sym} 160 -170 0 1 {name=l29 sig_type=std_logic lab=SOURCE2}
N 160 -90 160 -70 {lab=VSS}
C {lab_pin.sym} 160 -70 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 120 -120 100 -120 {lab=TRIM0}
C {lab_pin.sym} 100 -120 0 0 {name=l31 sig_type=std_logic lab=TRIM0}
N 160 -120 180 -120 {lab=VSS}
C {lab_pin.sym} 180 -120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=M7
model=sg13_hv_nmos
w=32u
l=2u
ng=4
m=1
as=8.48p
ad=6.08p
ps=50.12u
pd=33.52u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 -310 420 -330 {lab=PGATE}
C {lab_pin.sym} 420 -330 0 1 {name=l33 sig_type=std_logic lab=PGATE}
N 420 -250 420 -230 {lab=SOURCE3}
C {lab_pin.sym} 420 -230 0 1 {name=l34 sig_type=std_logic lab=SOURCE3}
N 380 -280 360 -280 {lab=NGATE}
C {lab_pin.sym} 360 -280 0 0 {name=l35 sig_type=std_logic lab=NGATE}
N 420 -280 440 -280 {lab=VSS}
C {lab_pin.sym} 440 -280 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 0 {name=M8
model=sg13_hv_nmos
w=16u
l=0.45u
ng=4
m=1
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 -150 420 -170 {lab=SOURCE3}
C {lab_pin.sym} 420 -170 0 1 {name=l37 sig_type=std_logic lab=SOURCE3}
N 420 -90 420 -70 {lab=VSS}
C {lab_pin.sym} 420 -70 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 380 -120 360 -120 {lab=TRIM1}
C {lab_pin.sym} 360 -120 0 0 {name=l39 sig_type=std_logic lab=TRIM1}
N 420 -120 440 -120 {lab=VSS}
C {lab_pin.sym} 440 -120 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {NMOS mirror, unit finger 8/2
IREF into 50 fingers, 21 fixed outputs, 2 on TRIM0 and 4 on TRIM1, so codes 0 to 3
give 21, 23, 25 and 27 fingers, exactly 0.84, 0.92, 1.00 and 1.08 of code 2.
The 2 um channel holds the output current as the PMOS gate moves with the code.
The IREF pin sits at least 0.33 V below VDD with the series switch (slow_hot).} -700 10 0 0 0.25 0.25 {}
T {Source switches, one 4/0.45 finger under every mirror finger
M2 and M4 are always on and copy the trim switches' drop into the diode and the fixed
fingers, so every finger sees the same source voltage and the ratio stays a count.
They drop under 20 mV, and TRIM at 0 V turns its group off.} -700 150 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 760 -280 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
N 780 -310 780 -330 {lab=VB}
C {lab_pin.sym} 780 -330 0 1 {name=l41 sig_type=std_logic lab=VB}
N 780 -250 780 -230 {lab=EMITTER1}
C {lab_pin.sym} 780 -230 0 1 {name=l42 sig_type=std_logic lab=EMITTER1}
N 740 -280 720 -280 {lab=REFBASE}
C {lab_pin.sym} 720 -280 0 0 {name=l43 sig_type=std_logic lab=REFBASE}
N 780 -280 800 -280 {lab=VSS}
C {lab_pin.sym} 800 -280 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 980 -280 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
N 1000 -310 1000 -330 {lab=VB}
C {lab_pin.sym} 1000 -330 0 1 {name=l45 sig_type=std_logic lab=VB}
N 1000 -250 1000 -230 {lab=EMITTER2}
C {lab_pin.sym} 1000 -230 0 1 {name=l46 sig_type=std_logic lab=EMITTER2}
N 960 -280 940 -280 {lab=REFBASE}
C {lab_pin.sym} 940 -280 0 0 {name=l47 sig_type=std_logic lab=REFBASE}
N 1000 -280 1020 -280 {lab=VSS}
C {lab_pin.sym} 1020 -280 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 -140 0 0 {name=R1
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 780 -170 780 -190 {lab=EMITTER1}
C {lab_pin.sym} 780 -190 0 1 {name=l49 sig_type=std_logic lab=EMITTER1}
N 780 -110 780 -90 {lab=VSS}
C {lab_pin.sym} 780 -90 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 -140 0 0 {name=R2
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1000 -170 1000 -190 {lab=EMITTER2}
C {lab_pin.sym} 1000 -190 0 1 {name=l51 sig_type=std_logic lab=EMITTER2}
N 1000 -110 1000 -90 {lab=VSS}
C {lab_pin.sym} 1000 -90 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Reference, two Nx 1 units with 5 ohm ballast each
Same unit, ballast and density as a cell unit (0.62 against 0.65 mA at 27 C, the rest
is the cells' higher Vce), so the cells follow by device ratio and not by the sheet
resistance. Two instances average the area draw to about 7 % sigma, common to both cells.} 700 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1300 -640 0 0 {name=R3
w=1u
l=0.845u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1300 -670 1300 -690 {lab=VB}
C {lab_pin.sym} 1300 -690 0 1 {name=l53 sig_type=std_logic lab=VB}
N 1300 -610 1300 -590 {lab=FEED1}
C {lab_pin.sym} 1300 -590 0 1 {name=l54 sig_type=std_logic lab=FEED1}
C {sg13g2_pr/rhigh.sym} 1300 -500 0 0 {name=R4
w=1u
l=0.845u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1300 -530 1300 -550 {lab=FEED1}
C {lab_pin.sym} 1300 -550 0 1 {name=l55 sig_type=std_logic lab=FEED1}
N 1300 -470 1300 -450 {lab=FEED2}
C {lab_pin.sym} 1300 -450 0 1 {name=l56 sig_type=std_logic lab=FEED2}
C {sg13g2_pr/rhigh.sym} 1300 -360 0 0 {name=R5
w=1u
l=0.845u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1300 -390 1300 -410 {lab=FEED2}
C {lab_pin.sym} 1300 -410 0 1 {name=l57 sig_type=std_logic lab=FEED2}
N 1300 -330 1300 -310 {lab=FEED3}
C {lab_pin.sym} 1300 -310 0 1 {name=l58 sig_type=std_logic lab=FEED3}
C {sg13g2_pr/rhigh.sym} 1300 -220 0 0 {name=R6
w=1u
l=0.845u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1300 -250 1300 -270 {lab=FEED3}
C {lab_pin.sym} 1300 -270 0 1 {name=l59 sig_type=std_logic lab=FEED3}
N 1300 -190 1300 -170 {lab=FEED4}
C {lab_pin.sym} 1300 -170 0 1 {name=l60 sig_type=std_logic lab=FEED4}
C {sg13g2_pr/rhigh.sym} 1300 -80 0 0 {name=R7
w=1u
l=0.845u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1300 -110 1300 -130 {lab=FEED4}
C {lab_pin.sym} 1300 -130 0 1 {name=l61 sig_type=std_logic lab=FEED4}
N 1300 -50 1300 -30 {lab=REFBASE}
C {lab_pin.sym} 1300 -30 0 1 {name=l62 sig_type=std_logic lab=REFBASE}
T {Base feed 7.05 kohm, five segments of cell A's 1.41 kohm feed
Half the 14.1 kohm unit feed, so the base current of two units drops what one cell
unit's does, at every resistor corner and at every code.} 700 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 560 -620 0 0 {name=C1
model=cap_cmim
w=44.7u
l=44.7u
m=1
spiceprefix=X}
N 560 -650 560 -670 {lab=VB}
C {lab_pin.sym} 560 -670 0 1 {name=l63 sig_type=std_logic lab=VB}
N 560 -590 560 -570 {lab=VSS}
C {lab_pin.sym} 560 -570 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {VB decoupling 3 pF
Holds the reference loop stable. Larger slows the start-up at slow_cold.} 600 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 400 0 0 {name=M11
model=sg13_hv_nmos
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -360 370 -360 350 {lab=EN}
C {lab_pin.sym} -360 350 0 1 {name=l100 sig_type=std_logic lab=EN}
N -360 430 -360 450 {lab=VSS}
C {lab_pin.sym} -360 450 0 1 {name=l101 sig_type=std_logic lab=VSS}
N -400 400 -420 400 {lab=VDD}
C {lab_pin.sym} -420 400 0 0 {name=l102 sig_type=std_logic lab=VDD}
N -360 400 -340 400 {lab=VSS}
C {lab_pin.sym} -340 400 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 480 0 0 {name=M12
model=sg13_hv_nmos
w=2u
l=0.45u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -100 450 -100 430 {lab=ENB}
C {lab_pin.sym} -100 430 0 1 {name=l104 sig_type=std_logic lab=ENB}
N -100 510 -100 530 {lab=VSS}
C {lab_pin.sym} -100 530 0 1 {name=l105 sig_type=std_logic lab=VSS}
N -140 480 -160 480 {lab=EN}
C {lab_pin.sym} -160 480 0 0 {name=l106 sig_type=std_logic lab=EN}
N -100 480 -80 480 {lab=VSS}
C {lab_pin.sym} -80 480 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 320 0 0 {name=M13
model=sg13_hv_pmos
w=4u
l=0.4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -100 290 -100 270 {lab=VDD}
C {lab_pin.sym} -100 270 0 1 {name=l108 sig_type=std_logic lab=VDD}
N -100 350 -100 370 {lab=ENB}
C {lab_pin.sym} -100 370 0 1 {name=l109 sig_type=std_logic lab=ENB}
N -140 320 -160 320 {lab=EN}
C {lab_pin.sym} -160 320 0 0 {name=l110 sig_type=std_logic lab=EN}
N -100 320 -80 320 {lab=VDD}
C {lab_pin.sym} -80 320 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 480 0 0 {name=M14
model=sg13_hv_nmos
w=1u
l=0.45u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 450 160 430 {lab=ENON}
C {lab_pin.sym} 160 430 0 1 {name=l112 sig_type=std_logic lab=ENON}
N 160 510 160 530 {lab=VSS}
C {lab_pin.sym} 160 530 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 120 480 100 480 {lab=ENB}
C {lab_pin.sym} 100 480 0 0 {name=l114 sig_type=std_logic lab=ENB}
N 160 480 180 480 {lab=VSS}
C {lab_pin.sym} 180 480 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 320 0 0 {name=M15
model=sg13_hv_pmos
w=2u
l=0.4u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 290 160 270 {lab=VDD}
C {lab_pin.sym} 160 270 0 1 {name=l116 sig_type=std_logic lab=VDD}
N 160 350 160 370 {lab=ENON}
C {lab_pin.sym} 160 370 0 1 {name=l117 sig_type=std_logic lab=ENON}
N 120 320 100 320 {lab=ENB}
C {lab_pin.sym} 100 320 0 0 {name=l118 sig_type=std_logic lab=ENB}
N 160 320 180 320 {lab=VDD}
C {lab_pin.sym} 180 320 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=M16
model=sg13_hv_pmos
w=200u
l=0.4u
ng=20
m=1
as=41p
ad=38p
ps=228.2u
pd=207.6u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 290 420 270 {lab=IREF}
C {lab_pin.sym} 420 270 0 1 {name=l120 sig_type=std_logic lab=IREF}
N 420 350 420 370 {lab=NGATE}
C {lab_pin.sym} 420 370 0 1 {name=l121 sig_type=std_logic lab=NGATE}
N 380 320 360 320 {lab=SWG}
C {lab_pin.sym} 360 320 0 0 {name=l122 sig_type=std_logic lab=SWG}
N 420 320 440 320 {lab=IREF}
C {lab_pin.sym} 440 320 0 1 {name=l123 sig_type=std_logic lab=IREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=M17
model=sg13_hv_nmos
w=16u
l=0.45u
ng=4
m=1
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 450 420 430 {lab=NGATE}
C {lab_pin.sym} 420 430 0 1 {name=l124 sig_type=std_logic lab=NGATE}
N 420 510 420 530 {lab=VSS}
C {lab_pin.sym} 420 530 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 380 480 360 480 {lab=ENB}
C {lab_pin.sym} 360 480 0 0 {name=l126 sig_type=std_logic lab=ENB}
N 420 480 440 480 {lab=VSS}
C {lab_pin.sym} 440 480 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 320 0 0 {name=M18
model=sg13_hv_pmos
w=4u
l=0.4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 290 680 270 {lab=VDD}
C {lab_pin.sym} 680 270 0 1 {name=l128 sig_type=std_logic lab=VDD}
N 680 350 680 370 {lab=PGATE}
C {lab_pin.sym} 680 370 0 1 {name=l129 sig_type=std_logic lab=PGATE}
N 640 320 620 320 {lab=ENON}
C {lab_pin.sym} 620 320 0 0 {name=l130 sig_type=std_logic lab=ENON}
N 680 320 700 320 {lab=VDD}
C {lab_pin.sym} 700 320 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 480 0 0 {name=M19
model=sg13_hv_nmos
w=4u
l=0.45u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 450 680 430 {lab=VB}
C {lab_pin.sym} 680 430 0 1 {name=l132 sig_type=std_logic lab=VB}
N 680 510 680 530 {lab=VSS}
C {lab_pin.sym} 680 530 0 1 {name=l133 sig_type=std_logic lab=VSS}
N 640 480 620 480 {lab=ENB}
C {lab_pin.sym} 620 480 0 0 {name=l134 sig_type=std_logic lab=ENB}
N 680 480 700 480 {lab=VSS}
C {lab_pin.sym} 700 480 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {EN pull-down, 1/20
A floating EN reads off. About 1 uA at EN = VDD, so the 1 kohm
drive loses under 2 mV.} -700 560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -560 400 0 0 {name=C2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
N -560 370 -560 350 {lab=EN}
C {lab_pin.sym} -560 350 0 1 {name=l200 sig_type=std_logic lab=EN}
N -560 430 -560 450 {lab=VSS}
C {lab_pin.sym} -560 450 0 1 {name=l201 sig_type=std_logic lab=VSS}
T {EN capacitor 0.5 pF
The pull-down's long gate and M13's gate couple a floating EN up
with the supply ramp, to 2.0 V without it and 0.07 V with it, so
a floating EN reads off from power-up.} -700 660 0 0 0.25 0.25 {}
T {Enable buffer, two hv inverters, 2/0.45 and 4/0.4, then 1/0.45 and 2/0.4
The first drives ENB into both clamps and the second inverter, the
second ENON into M18 and M20. Trip points lie between 0.3 and 0.7 of VDD at every
corner, where the cells stay off or at full current (enable bench).} -200 560 0 0 0.25 0.25 {}
T {Series switch M16, 20 fingers 10/0.4, well on the pin, gate on SWG
The pin keeps 0.33 V to VDD at ss, 105 C and 0.63 mA with its
0.1 V drop. A well on VDD lifts the threshold and doubles the drop.
Clamp M17, 16/0.45 in four fingers, holds NGATE at VSS behind it, so
the pin draws nothing and no trim finger conducts in power-down. While
the switch is still closed after EN falls, it sinks the whole reference
current with NGATE at 0.4 V at most, so the cells are off within 50 ns.
At 2 um it let NGATE rise to 0.8 V and the cells drew 0.5 to 2 mA
until the switch opened. The pin may stand at
any voltage from 0 to 3.3 V, the hv rating that M16 then carries.} 340 560 0 0 0.25 0.25 {}
T {PGATE pull-up M18 and VB pull-down M19, 4 um each
M18 holds M10 off. M19 takes VB and, through the feeds, both cell bases
to 0.12 V within 50 ns at slow_cold (wake bench), which the next wake-up
starts from.} 600 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 480 0 0 {name=M20
model=sg13_hv_nmos
w=2u
l=0.45u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 940 450 940 430 {lab=SWG}
C {lab_pin.sym} 940 430 0 1 {name=l200 sig_type=std_logic lab=SWG}
N 940 510 940 530 {lab=VSS}
C {lab_pin.sym} 940 530 0 1 {name=l201 sig_type=std_logic lab=VSS}
N 900 480 880 480 {lab=ENON}
C {lab_pin.sym} 880 480 0 0 {name=l202 sig_type=std_logic lab=ENON}
N 940 480 960 480 {lab=VSS}
C {lab_pin.sym} 960 480 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1200 320 0 0 {name=R8
w=0.5u
l=50u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1200 290 1200 270 {lab=IREF}
C {lab_pin.sym} 1200 270 0 1 {name=l204 sig_type=std_logic lab=IREF}
N 1200 350 1200 370 {lab=SWR1}
C {lab_pin.sym} 1200 370 0 1 {name=l205 sig_type=std_logic lab=SWR1}
C {sg13g2_pr/rhigh.sym} 1300 320 0 0 {name=R9
w=0.5u
l=50u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1300 290 1300 270 {lab=SWR1}
C {lab_pin.sym} 1300 270 0 1 {name=l206 sig_type=std_logic lab=SWR1}
N 1300 350 1300 370 {lab=SWR2}
C {lab_pin.sym} 1300 370 0 1 {name=l207 sig_type=std_logic lab=SWR2}
C {sg13g2_pr/rhigh.sym} 1400 320 0 0 {name=R10
w=0.5u
l=50u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1400 290 1400 270 {lab=SWR2}
C {lab_pin.sym} 1400 270 0 1 {name=l208 sig_type=std_logic lab=SWR2}
N 1400 350 1400 370 {lab=SWR3}
C {lab_pin.sym} 1400 370 0 1 {name=l209 sig_type=std_logic lab=SWR3}
C {sg13g2_pr/rhigh.sym} 1500 320 0 0 {name=R11
w=0.5u
l=50u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1500 290 1500 270 {lab=SWR3}
C {lab_pin.sym} 1500 270 0 1 {name=l210 sig_type=std_logic lab=SWR3}
N 1500 350 1500 370 {lab=SWR4}
C {lab_pin.sym} 1500 370 0 1 {name=l211 sig_type=std_logic lab=SWR4}
C {sg13g2_pr/rhigh.sym} 1600 320 0 0 {name=R12
w=0.5u
l=50u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1600 290 1600 270 {lab=SWR4}
C {lab_pin.sym} 1600 270 0 1 {name=l212 sig_type=std_logic lab=SWR4}
N 1600 350 1600 370 {lab=SWR5}
C {lab_pin.sym} 1600 370 0 1 {name=l213 sig_type=std_logic lab=SWR5}
C {sg13g2_pr/rhigh.sym} 1700 320 0 0 {name=R13
w=0.5u
l=50u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1700 290 1700 270 {lab=SWR5}
C {lab_pin.sym} 1700 270 0 1 {name=l214 sig_type=std_logic lab=SWR5}
N 1700 350 1700 370 {lab=SWR6}
C {lab_pin.sym} 1700 370 0 1 {name=l215 sig_type=std_logic lab=SWR6}
C {sg13g2_pr/rhigh.sym} 1800 320 0 0 {name=R14
w=0.5u
l=50u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1800 290 1800 270 {lab=SWR6}
C {lab_pin.sym} 1800 270 0 1 {name=l216 sig_type=std_logic lab=SWR6}
N 1800 350 1800 370 {lab=SWR7}
C {lab_pin.sym} 1800 370 0 1 {name=l217 sig_type=std_logic lab=SWR7}
C {sg13g2_pr/rhigh.sym} 1900 320 0 0 {name=R15
w=0.5u
l=50u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 1900 290 1900 270 {lab=SWR7}
C {lab_pin.sym} 1900 270 0 1 {name=l218 sig_type=std_logic lab=SWR7}
N 1900 350 1900 370 {lab=SWG}
C {lab_pin.sym} 1900 370 0 1 {name=l219 sig_type=std_logic lab=SWG}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 800 0 0 {name=M21
model=sg13_hv_pmos
w=0.5u
l=8u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -100 770 -100 750 {lab=VDD}
C {lab_pin.sym} -100 750 0 1 {name=l220 sig_type=std_logic lab=VDD}
N -100 830 -100 850 {lab=TRIM1}
C {lab_pin.sym} -100 850 0 1 {name=l221 sig_type=std_logic lab=TRIM1}
N -140 800 -160 800 {lab=PGATE}
C {lab_pin.sym} -160 800 0 0 {name=l222 sig_type=std_logic lab=PGATE}
N -100 800 -80 800 {lab=VDD}
C {lab_pin.sym} -80 800 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 800 0 0 {name=M22
model=sg13_hv_nmos
w=0.5u
l=30u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 160 770 160 750 {lab=TRIM0}
C {lab_pin.sym} 160 750 0 1 {name=l224 sig_type=std_logic lab=TRIM0}
N 160 830 160 850 {lab=VSS}
C {lab_pin.sym} 160 850 0 1 {name=l225 sig_type=std_logic lab=VSS}
N 120 800 100 800 {lab=NGATE}
C {lab_pin.sym} 100 800 0 0 {name=l226 sig_type=std_logic lab=NGATE}
N 160 800 180 800 {lab=VSS}
C {lab_pin.sym} 180 800 0 1 {name=l227 sig_type=std_logic lab=VSS}
T {Switch gate resistor R8 to R15, eight rhigh segments 0.5/50, about 1.2 Mohm
Ties M16's gate SWG to the pin, so that with EN low the switch has no gate
drive at any pin voltage, whether the reference is off, on from VDD or on
from 3.3 V. It conducts at any voltage, unlike a PMOS from the pin, which
the clamp's 0.8 V on the pin leaves off at slow_cold. In operation it takes
0.12 to 0.19 % of IREF at the five corners, under the 0.5 % allowed. With
M16's 0.5 pF of gate it sets the entry into power-down, 0.26 to 0.36 us.} 1160 420 0 0 0.25 0.25 {}
T {Switch gate pull-down M20, 2/0.45
Gated by ENON, it holds SWG within a few mV of VSS against the resistor's
3 uA at most, even with the pin at 3.3 V, so the switch closes at once.
No inverter sits on a node above VDD, and no node waits on a threshold.} 860 560 0 0 0.25 0.25 {}
T {Trim pin pulls, M21 0.5/8 up on TRIM1 and M22 0.5/30 down on TRIM0
Gated by the mirror's own gates, their W/L is 1/320 and 1/240 of a mirror finger:
0.03 to 0.06 uA at every corner. Open pins read code 2, and a pin driven against
its pull draws under 0.1 uA. Both are off in power-down, where the trim has no
effect and each pin keeps its charge.} -200 880 0 0 0.25 0.25 {}
