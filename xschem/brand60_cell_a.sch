v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
brand60_cell_a.sch    60 GHz common-emitter gain cell A, 10 units
----------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -380 -370 0 0 {name=p2 lab=OUT}
C {ipin.sym} -380 -340 0 0 {name=p3 lab=VB}
C {iopin.sym} -380 -310 0 0 {name=p4 lab=VE}
C {iopin.sym} -380 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
N 20 -30 20 -50 {lab=OUT}
C {lab_pin.sym} 20 -50 0 1 {name=l10 sig_type=std_logic lab=OUT}
N -20 0 -40 0 {lab=IN}
C {lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=IN}
N 20 30 20 50 {lab=E1}
C {lab_pin.sym} 20 50 0 1 {name=l12 sig_type=std_logic lab=E1}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 20 160 0 0 {name=R1
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 20 130 20 110 {lab=E1}
C {lab_pin.sym} 20 110 0 1 {name=l14 sig_type=std_logic lab=E1}
N 20 190 20 210 {lab=VE}
C {lab_pin.sym} 20 210 0 1 {name=l15 sig_type=std_logic lab=VE}
C {sg13g2_pr/npn13G2.sym} 140 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
N 160 -30 160 -50 {lab=OUT}
C {lab_pin.sym} 160 -50 0 1 {name=l16 sig_type=std_logic lab=OUT}
N 120 0 100 0 {lab=IN}
C {lab_pin.sym} 100 0 0 0 {name=l17 sig_type=std_logic lab=IN}
N 160 30 160 50 {lab=E2}
C {lab_pin.sym} 160 50 0 1 {name=l18 sig_type=std_logic lab=E2}
N 160 0 180 0 {lab=VSS}
C {lab_pin.sym} 180 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 160 160 0 0 {name=R2
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 160 130 160 110 {lab=E2}
C {lab_pin.sym} 160 110 0 1 {name=l20 sig_type=std_logic lab=E2}
N 160 190 160 210 {lab=VE}
C {lab_pin.sym} 160 210 0 1 {name=l21 sig_type=std_logic lab=VE}
C {sg13g2_pr/npn13G2.sym} 280 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
N 300 -30 300 -50 {lab=OUT}
C {lab_pin.sym} 300 -50 0 1 {name=l22 sig_type=std_logic lab=OUT}
N 260 0 240 0 {lab=IN}
C {lab_pin.sym} 240 0 0 0 {name=l23 sig_type=std_logic lab=IN}
N 300 30 300 50 {lab=E3}
C {lab_pin.sym} 300 50 0 1 {name=l24 sig_type=std_logic lab=E3}
N 300 0 320 0 {lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 300 160 0 0 {name=R3
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 300 130 300 110 {lab=E3}
C {lab_pin.sym} 300 110 0 1 {name=l26 sig_type=std_logic lab=E3}
N 300 190 300 210 {lab=VE}
C {lab_pin.sym} 300 210 0 1 {name=l27 sig_type=std_logic lab=VE}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
N 440 -30 440 -50 {lab=OUT}
C {lab_pin.sym} 440 -50 0 1 {name=l28 sig_type=std_logic lab=OUT}
N 400 0 380 0 {lab=IN}
C {lab_pin.sym} 380 0 0 0 {name=l29 sig_type=std_logic lab=IN}
N 440 30 440 50 {lab=E4}
C {lab_pin.sym} 440 50 0 1 {name=l30 sig_type=std_logic lab=E4}
N 440 0 460 0 {lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 440 160 0 0 {name=R4
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 440 130 440 110 {lab=E4}
C {lab_pin.sym} 440 110 0 1 {name=l32 sig_type=std_logic lab=E4}
N 440 190 440 210 {lab=VE}
C {lab_pin.sym} 440 210 0 1 {name=l33 sig_type=std_logic lab=VE}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1}
N 580 -30 580 -50 {lab=OUT}
C {lab_pin.sym} 580 -50 0 1 {name=l34 sig_type=std_logic lab=OUT}
N 540 0 520 0 {lab=IN}
C {lab_pin.sym} 520 0 0 0 {name=l35 sig_type=std_logic lab=IN}
N 580 30 580 50 {lab=E5}
C {lab_pin.sym} 580 50 0 1 {name=l36 sig_type=std_logic lab=E5}
N 580 0 600 0 {lab=VSS}
C {lab_pin.sym} 600 0 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 580 160 0 0 {name=R5
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 580 130 580 110 {lab=E5}
C {lab_pin.sym} 580 110 0 1 {name=l38 sig_type=std_logic lab=E5}
N 580 190 580 210 {lab=VE}
C {lab_pin.sym} 580 210 0 1 {name=l39 sig_type=std_logic lab=VE}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1}
N 720 -30 720 -50 {lab=OUT}
C {lab_pin.sym} 720 -50 0 1 {name=l40 sig_type=std_logic lab=OUT}
N 680 0 660 0 {lab=IN}
C {lab_pin.sym} 660 0 0 0 {name=l41 sig_type=std_logic lab=IN}
N 720 30 720 50 {lab=E6}
C {lab_pin.sym} 720 50 0 1 {name=l42 sig_type=std_logic lab=E6}
N 720 0 740 0 {lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=R6
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 720 130 720 110 {lab=E6}
C {lab_pin.sym} 720 110 0 1 {name=l44 sig_type=std_logic lab=E6}
N 720 190 720 210 {lab=VE}
C {lab_pin.sym} 720 210 0 1 {name=l45 sig_type=std_logic lab=VE}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q7
model=npn13G2
spiceprefix=X
Nx=1}
N 860 -30 860 -50 {lab=OUT}
C {lab_pin.sym} 860 -50 0 1 {name=l46 sig_type=std_logic lab=OUT}
N 820 0 800 0 {lab=IN}
C {lab_pin.sym} 800 0 0 0 {name=l47 sig_type=std_logic lab=IN}
N 860 30 860 50 {lab=E7}
C {lab_pin.sym} 860 50 0 1 {name=l48 sig_type=std_logic lab=E7}
N 860 0 880 0 {lab=VSS}
C {lab_pin.sym} 880 0 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 860 160 0 0 {name=R7
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 860 130 860 110 {lab=E7}
C {lab_pin.sym} 860 110 0 1 {name=l50 sig_type=std_logic lab=E7}
N 860 190 860 210 {lab=VE}
C {lab_pin.sym} 860 210 0 1 {name=l51 sig_type=std_logic lab=VE}
C {sg13g2_pr/npn13G2.sym} 980 0 0 0 {name=Q8
model=npn13G2
spiceprefix=X
Nx=1}
N 1000 -30 1000 -50 {lab=OUT}
C {lab_pin.sym} 1000 -50 0 1 {name=l52 sig_type=std_logic lab=OUT}
N 960 0 940 0 {lab=IN}
C {lab_pin.sym} 940 0 0 0 {name=l53 sig_type=std_logic lab=IN}
N 1000 30 1000 50 {lab=E8}
C {lab_pin.sym} 1000 50 0 1 {name=l54 sig_type=std_logic lab=E8}
N 1000 0 1020 0 {lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 160 0 0 {name=R8
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1000 130 1000 110 {lab=E8}
C {lab_pin.sym} 1000 110 0 1 {name=l56 sig_type=std_logic lab=E8}
N 1000 190 1000 210 {lab=VE}
C {lab_pin.sym} 1000 210 0 1 {name=l57 sig_type=std_logic lab=VE}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=Q9
model=npn13G2
spiceprefix=X
Nx=1}
N 1140 -30 1140 -50 {lab=OUT}
C {lab_pin.sym} 1140 -50 0 1 {name=l58 sig_type=std_logic lab=OUT}
N 1100 0 1080 0 {lab=IN}
C {lab_pin.sym} 1080 0 0 0 {name=l59 sig_type=std_logic lab=IN}
N 1140 30 1140 50 {lab=E9}
C {lab_pin.sym} 1140 50 0 1 {name=l60 sig_type=std_logic lab=E9}
N 1140 0 1160 0 {lab=VSS}
C {lab_pin.sym} 1160 0 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1140 160 0 0 {name=R9
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1140 130 1140 110 {lab=E9}
C {lab_pin.sym} 1140 110 0 1 {name=l62 sig_type=std_logic lab=E9}
N 1140 190 1140 210 {lab=VE}
C {lab_pin.sym} 1140 210 0 1 {name=l63 sig_type=std_logic lab=VE}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx=1}
N 1280 -30 1280 -50 {lab=OUT}
C {lab_pin.sym} 1280 -50 0 1 {name=l64 sig_type=std_logic lab=OUT}
N 1240 0 1220 0 {lab=IN}
C {lab_pin.sym} 1220 0 0 0 {name=l65 sig_type=std_logic lab=IN}
N 1280 30 1280 50 {lab=E10}
C {lab_pin.sym} 1280 50 0 1 {name=l66 sig_type=std_logic lab=E10}
N 1280 0 1300 0 {lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1280 160 0 0 {name=R10
w=40u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1280 130 1280 110 {lab=E10}
C {lab_pin.sym} 1280 110 0 1 {name=l68 sig_type=std_logic lab=E10}
N 1280 190 1280 210 {lab=VE}
C {lab_pin.sym} 1280 210 0 1 {name=l69 sig_type=std_logic lab=VE}
C {sg13g2_pr/rhigh.sym} -160 -80 0 0 {name=R11
w=1u
l=0.845u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N -160 -110 -160 -130 {lab=VB}
C {lab_pin.sym} -160 -130 0 1 {name=l70 sig_type=std_logic lab=VB}
N -160 -50 -160 -30 {lab=IN}
C {lab_pin.sym} -160 -30 0 1 {name=l71 sig_type=std_logic lab=IN}
C {sg13g2_pr/cap_rfcmim.sym} -300 120 0 0 {name=C1
model=cap_rfcmim
w=3.79u
l=3.79u
wfeed=5u
spiceprefix=X}
N -300 90 -300 70 {lab=IN}
C {lab_pin.sym} -300 70 0 1 {name=l72 sig_type=std_logic lab=IN}
N -300 150 -300 170 {lab=VSS}
C {lab_pin.sym} -300 170 0 1 {name=l73 sig_type=std_logic lab=VSS}
N -330 120 -350 120 {lab=VSS}
C {lab_pin.sym} -350 120 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} -300 320 0 0 {name=C2
model=cap_rfcmim
w=4.28u
l=4.28u
wfeed=5u
spiceprefix=X}
N -300 290 -300 270 {lab=OUT}
C {lab_pin.sym} -300 270 0 1 {name=l75 sig_type=std_logic lab=OUT}
N -300 350 -300 370 {lab=VSS}
C {lab_pin.sym} -300 370 0 1 {name=l76 sig_type=std_logic lab=VSS}
N -330 320 -350 320 {lab=VSS}
C {lab_pin.sym} -350 320 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {Ten npn13G2 Nx 1 units, 0.65 mA each at 27 C
The reference units' current and ballast, so brand_bias serves this cell too.
Each unit adds Cmu to the loop that sets mu at fast_cold, so the row stays at ten.} -400 -240 0 0 0.25 0.25 {}
T {Ballast 40 x 0.5 um rppd, 5 ohm per unit, unbypassed} 0 240 0 0 0.25 0.25 {}
T {Base feed 1.41 kohm, a tenth of the unit feed} -420 -200 0 0 0.25 0.25 {}
T {Pads, about 23 fF in and 29 fF out at 60 GHz
The cell gives about 98 fF in and 54 fF out in circuit (make cell60). The pads bring the port end
toward C1 = 116 fF and the inner end toward C3 = 126 fF, tuned over the corners.} -260 420 0 0 0.25 0.25 {}
