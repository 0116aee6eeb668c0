v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
brand_bias.sch    Cell bias reference with two-bit trim
----------------------------------------------------------------} -700 -820 0 0 0.3 0.3 {}
C {ipin.sym} -680 -700 0 0 {name=p1 lab=IREF}
C {ipin.sym} -680 -670 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -680 -640 0 0 {name=p3 lab=TRIM0}
C {opin.sym} -680 -610 0 0 {name=p4 lab=VB}
C {iopin.sym} -680 -580 0 0 {name=p5 lab=VDD}
C {iopin.sym} -680 -550 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} -300 -560 0 0 {name=R1
w=10u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N -300 -590 -300 -610 {lab=IREF}
C {lab_pin.sym} -300 -610 0 1 {name=l7 sig_type=std_logic lab=IREF}
N -300 -530 -300 -510 {lab=VB}
C {lab_pin.sym} -300 -510 0 1 {name=l8 sig_type=std_logic lab=VB}
T {Pin feed 20 ohm, drops 10 mV at 0.5 mA
Keeps VB a net of its own, apart from the pin wiring.} -260 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -460 -420 0 0 {name=C1
model=cap_cmim
w=44.7u
l=44.7u
m=1
spiceprefix=X}
N -460 -450 -460 -470 {lab=VB}
C {lab_pin.sym} -460 -470 0 1 {name=l9 sig_type=std_logic lab=VB}
N -460 -390 -460 -370 {lab=VSS}
C {lab_pin.sym} -460 -370 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {VB decoupling 3 pF} -700 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
N 20 -330 20 -350 {lab=VB}
C {lab_pin.sym} 20 -350 0 1 {name=l101 sig_type=std_logic lab=VB}
N -20 -300 -40 -300 {lab=BASE}
C {lab_pin.sym} -40 -300 0 0 {name=l102 sig_type=std_logic lab=BASE}
N 20 -270 20 -250 {lab=EREF0}
C {lab_pin.sym} 20 -250 0 1 {name=l103 sig_type=std_logic lab=EREF0}
N 20 -300 40 -300 {lab=VSS}
C {lab_pin.sym} 40 -300 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 20 -190 0 0 {name=R10
w=20u
l=4.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 20 -220 20 -240 {lab=EREF0}
C {lab_pin.sym} 20 -240 0 1 {name=l105 sig_type=std_logic lab=EREF0}
N 20 -160 20 -140 {lab=TAP1}
C {lab_pin.sym} 20 -140 0 1 {name=l106 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/npn13G2.sym} 140 -300 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
N 160 -330 160 -350 {lab=VB}
C {lab_pin.sym} 160 -350 0 1 {name=l107 sig_type=std_logic lab=VB}
N 120 -300 100 -300 {lab=BASE}
C {lab_pin.sym} 100 -300 0 0 {name=l108 sig_type=std_logic lab=BASE}
N 160 -270 160 -250 {lab=EREF1}
C {lab_pin.sym} 160 -250 0 1 {name=l109 sig_type=std_logic lab=EREF1}
N 160 -300 180 -300 {lab=VSS}
C {lab_pin.sym} 180 -300 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 160 -190 0 0 {name=R11
w=20u
l=4.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 160 -220 160 -240 {lab=EREF1}
C {lab_pin.sym} 160 -240 0 1 {name=l111 sig_type=std_logic lab=EREF1}
N 160 -160 160 -140 {lab=TAP1}
C {lab_pin.sym} 160 -140 0 1 {name=l112 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/npn13G2.sym} 280 -300 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
N 300 -330 300 -350 {lab=VB}
C {lab_pin.sym} 300 -350 0 1 {name=l113 sig_type=std_logic lab=VB}
N 260 -300 240 -300 {lab=BASE}
C {lab_pin.sym} 240 -300 0 0 {name=l114 sig_type=std_logic lab=BASE}
N 300 -270 300 -250 {lab=EREF2}
C {lab_pin.sym} 300 -250 0 1 {name=l115 sig_type=std_logic lab=EREF2}
N 300 -300 320 -300 {lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 300 -190 0 0 {name=R12
w=20u
l=4.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 300 -220 300 -240 {lab=EREF2}
C {lab_pin.sym} 300 -240 0 1 {name=l117 sig_type=std_logic lab=EREF2}
N 300 -160 300 -140 {lab=TAP1}
C {lab_pin.sym} 300 -140 0 1 {name=l118 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/npn13G2.sym} 420 -300 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
N 440 -330 440 -350 {lab=VB}
C {lab_pin.sym} 440 -350 0 1 {name=l119 sig_type=std_logic lab=VB}
N 400 -300 380 -300 {lab=BASE}
C {lab_pin.sym} 380 -300 0 0 {name=l120 sig_type=std_logic lab=BASE}
N 440 -270 440 -250 {lab=EREF3}
C {lab_pin.sym} 440 -250 0 1 {name=l121 sig_type=std_logic lab=EREF3}
N 440 -300 460 -300 {lab=VSS}
C {lab_pin.sym} 460 -300 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 440 -190 0 0 {name=R13
w=20u
l=4.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 440 -220 440 -240 {lab=EREF3}
C {lab_pin.sym} 440 -240 0 1 {name=l123 sig_type=std_logic lab=EREF3}
N 440 -160 440 -140 {lab=TAP1}
C {lab_pin.sym} 440 -140 0 1 {name=l124 sig_type=std_logic lab=TAP1}
T {Reference, four Nx 1 with 63 ohm ballast each
Sets 6.4 mA in cell A at 27 C with self-heating on. The four instances draw their area
errors separately, so the reference adds half the spread of a single device to the cells.
Together they keep the current density of an Nx 4 device.} 0 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -240 -40 0 0 {name=R22
w=10u
l=1.59u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N -240 -70 -240 -90 {lab=TAP1}
C {lab_pin.sym} -240 -90 0 1 {name=l17 sig_type=std_logic lab=TAP1}
N -240 -10 -240 10 {lab=SEGMENT1}
C {lab_pin.sym} -240 10 0 1 {name=l18 sig_type=std_logic lab=SEGMENT1}
C {sg13g2_pr/rsil.sym} -240 80 0 0 {name=R41
w=10u
l=27.08u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N -240 50 -240 30 {lab=SEGMENT1}
C {lab_pin.sym} -240 30 0 1 {name=l19 sig_type=std_logic lab=SEGMENT1}
N -240 110 -240 130 {lab=TAP0}
C {lab_pin.sym} -240 130 0 1 {name=l20 sig_type=std_logic lab=TAP0}
C {sg13g2_pr/rppd.sym} -120 -40 0 0 {name=R23
w=4u
l=3.075u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N -120 -70 -120 -90 {lab=TAP1}
C {lab_pin.sym} -120 -90 0 1 {name=l21 sig_type=std_logic lab=TAP1}
N -120 -10 -120 10 {lab=LEG1}
C {lab_pin.sym} -120 10 0 1 {name=l22 sig_type=std_logic lab=LEG1}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 80 0 0 {name=M2
model=sg13_hv_nmos
w=300u
l=0.45u
ng=15
m=1
as=60p
ad=60p
ps=326u
pd=326u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -20 50 -20 30 {lab=LEG1}
C {lab_pin.sym} -20 30 0 1 {name=l23 sig_type=std_logic lab=LEG1}
N -60 80 -80 80 {lab=TRIM1_B}
C {lab_pin.sym} -80 80 0 0 {name=l24 sig_type=std_logic lab=TRIM1_B}
N -20 110 -20 130 {lab=TAP0}
C {lab_pin.sym} -20 130 0 1 {name=l25 sig_type=std_logic lab=TAP0}
N -20 80 0 80 {lab=VSS}
C {lab_pin.sym} 0 80 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 120 -40 0 0 {name=R20
w=10u
l=0.905u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 120 -70 120 -90 {lab=TAP0}
C {lab_pin.sym} 120 -90 0 1 {name=l27 sig_type=std_logic lab=TAP0}
N 120 -10 120 10 {lab=SEGMENT0}
C {lab_pin.sym} 120 10 0 1 {name=l28 sig_type=std_logic lab=SEGMENT0}
C {sg13g2_pr/rsil.sym} 120 80 0 0 {name=R40
w=10u
l=24.56u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
N 120 50 120 30 {lab=SEGMENT0}
C {lab_pin.sym} 120 30 0 1 {name=l29 sig_type=std_logic lab=SEGMENT0}
N 120 110 120 130 {lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 240 -40 0 0 {name=R21
w=4u
l=3.38u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 240 -70 240 -90 {lab=TAP0}
C {lab_pin.sym} 240 -90 0 1 {name=l31 sig_type=std_logic lab=TAP0}
N 240 -10 240 10 {lab=LEG0}
C {lab_pin.sym} 240 10 0 1 {name=l32 sig_type=std_logic lab=LEG0}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 80 0 0 {name=M1
model=sg13_hv_nmos
w=300u
l=0.45u
ng=15
m=1
as=60p
ad=60p
ps=326u
pd=326u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 340 50 340 30 {lab=LEG0}
C {lab_pin.sym} 340 30 0 1 {name=l33 sig_type=std_logic lab=LEG0}
N 300 80 280 80 {lab=TRIM0_B}
C {lab_pin.sym} 280 80 0 0 {name=l34 sig_type=std_logic lab=TRIM0_B}
N 340 110 340 130 {lab=VSS}
C {lab_pin.sym} 340 130 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 340 80 360 80 {lab=VSS}
C {lab_pin.sym} 360 80 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {Emitter trim, 8.0 and 15.7 ohm steps
Each step is a segment with a switched parallel leg. The switch is about 5 % of its leg,
so its on-resistance spread moves the step little. The segments are mostly rppd, because the
res corner moves rppd by 10 % in the direction of the HBT corner, which sets the cells' slope through re.
The rsil part gives the step a positive temperature coefficient for the hot corners.} -360 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -560 0 0 {name=M5
model=sg13_hv_pmos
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
N 720 -530 720 -510 {lab=TRIM1_B}
C {lab_pin.sym} 720 -510 0 1 {name=l37 sig_type=std_logic lab=TRIM1_B}
N 680 -560 660 -560 {lab=TRIM1}
C {lab_pin.sym} 660 -560 0 0 {name=l38 sig_type=std_logic lab=TRIM1}
N 720 -590 720 -610 {lab=VDD}
C {lab_pin.sym} 720 -610 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 720 -560 740 -560 {lab=VDD}
C {lab_pin.sym} 740 -560 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -440 0 0 {name=M6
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
N 720 -470 720 -490 {lab=TRIM1_B}
C {lab_pin.sym} 720 -490 0 1 {name=l41 sig_type=std_logic lab=TRIM1_B}
N 680 -440 660 -440 {lab=TRIM1}
C {lab_pin.sym} 660 -440 0 0 {name=l42 sig_type=std_logic lab=TRIM1}
N 720 -410 720 -390 {lab=VSS}
C {lab_pin.sym} 720 -390 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 720 -440 740 -440 {lab=VSS}
C {lab_pin.sym} 740 -440 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -260 0 0 {name=M3
model=sg13_hv_pmos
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
N 720 -230 720 -210 {lab=TRIM0_B}
C {lab_pin.sym} 720 -210 0 1 {name=l45 sig_type=std_logic lab=TRIM0_B}
N 680 -260 660 -260 {lab=TRIM0}
C {lab_pin.sym} 660 -260 0 0 {name=l46 sig_type=std_logic lab=TRIM0}
N 720 -290 720 -310 {lab=VDD}
C {lab_pin.sym} 720 -310 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 720 -260 740 -260 {lab=VDD}
C {lab_pin.sym} 740 -260 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -140 0 0 {name=M4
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
N 720 -170 720 -190 {lab=TRIM0_B}
C {lab_pin.sym} 720 -190 0 1 {name=l49 sig_type=std_logic lab=TRIM0_B}
N 680 -140 660 -140 {lab=TRIM0}
C {lab_pin.sym} 660 -140 0 0 {name=l50 sig_type=std_logic lab=TRIM0}
N 720 -110 720 -90 {lab=VSS}
C {lab_pin.sym} 720 -90 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 720 -140 740 -140 {lab=VSS}
C {lab_pin.sym} 740 -140 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Trim inverters
The legs conduct at low codes, so their switches take the inverted bits.} 760 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -300 -300 0 0 {name=R2
w=1u
l=8.44u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N -300 -330 -300 -350 {lab=VB}
C {lab_pin.sym} -300 -350 0 1 {name=l53 sig_type=std_logic lab=VB}
N -300 -270 -300 -250 {lab=COMP1}
C {lab_pin.sym} -300 -250 0 1 {name=l54 sig_type=std_logic lab=COMP1}
C {sg13g2_pr/rhigh.sym} -300 -160 0 0 {name=R3
w=1u
l=1.745u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N -300 -190 -300 -210 {lab=COMP1}
C {lab_pin.sym} -300 -210 0 1 {name=l55 sig_type=std_logic lab=COMP1}
N -300 -130 -300 -110 {lab=COMP0}
C {lab_pin.sym} -300 -110 0 1 {name=l56 sig_type=std_logic lab=COMP0}
C {sg13g2_pr/rhigh.sym} -300 -20 0 0 {name=R4
w=1u
l=3.69u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N -300 -50 -300 -70 {lab=COMP0}
C {lab_pin.sym} -300 -70 0 1 {name=l57 sig_type=std_logic lab=COMP0}
N -300 10 -300 30 {lab=BASE}
C {lab_pin.sym} -300 30 0 1 {name=l58 sig_type=std_logic lab=BASE}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -160 0 0 {name=M7
model=sg13_hv_pmos
w=100u
l=0.45u
ng=10
m=1
as=22p
ad=19p
ps=124.4u
pd=103.8u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -140 -190 -140 -210 {lab=COMP1}
C {lab_pin.sym} -140 -210 0 1 {name=l59 sig_type=std_logic lab=COMP1}
N -180 -160 -200 -160 {lab=TRIM0}
C {lab_pin.sym} -200 -160 0 0 {name=l60 sig_type=std_logic lab=TRIM0}
N -140 -130 -140 -110 {lab=COMP0}
C {lab_pin.sym} -140 -110 0 1 {name=l61 sig_type=std_logic lab=COMP0}
N -140 -160 -120 -160 {lab=COMP1}
C {lab_pin.sym} -120 -160 0 1 {name=l62 sig_type=std_logic lab=COMP1}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -20 0 0 {name=M8
model=sg13_hv_pmos
w=100u
l=0.45u
ng=10
m=1
as=22p
ad=19p
ps=124.4u
pd=103.8u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -140 -50 -140 -70 {lab=COMP0}
C {lab_pin.sym} -140 -70 0 1 {name=l63 sig_type=std_logic lab=COMP0}
N -180 -20 -200 -20 {lab=TRIM1}
C {lab_pin.sym} -200 -20 0 0 {name=l64 sig_type=std_logic lab=TRIM1}
N -140 10 -140 30 {lab=BASE}
C {lab_pin.sym} -140 30 0 1 {name=l65 sig_type=std_logic lab=BASE}
N -140 -20 -120 -20 {lab=COMP0}
C {lab_pin.sym} -120 -20 0 1 {name=l66 sig_type=std_logic lab=COMP0}
T {Base-current compensation, 18.2 kohm at code 2
Segments of 12.6, 2.74 and 5.61 kohm follow the code. Each step is about twice the
current step, because it must follow the change of the cells' base drops, which grow
faster than the cell current at high injection.
PMOS switches, because the segments sit near 0.85 V where an NMOS has no gate drive.
Wider switches load the reference base and worsen the start-up overshoot, so they stay at 100 um.} -700 160 0 0 0.25 0.25 {}
