v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
brand_cell_a.sch    Common-emitter gain cell A
----------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -380 -380 0 0 {name=p1 lab=IN}
C {opin.sym} -380 -350 0 0 {name=p2 lab=OUT}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=VB}
C {iopin.sym} -380 -290 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10}
N 20 -30 20 -50 {lab=OUT}
C {lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=OUT}
N -20 0 -40 0 {lab=IN}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=IN}
N 20 30 20 50 {lab=EMITTER}
C {lab_pin.sym} 20 50 0 1 {name=l7 sig_type=std_logic lab=EMITTER}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Nx 10 at 6.4 mA
Cmu, about 1.7 fF per Nx, closes a loop through both lines, so Nx stays at 10 or less.} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -160 -80 0 0 {name=R1
w=1u
l=0.845u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N -160 -110 -160 -130 {lab=VB}
C {lab_pin.sym} -160 -130 0 1 {name=l9 sig_type=std_logic lab=VB}
N -160 -50 -160 -30 {lab=IN}
C {lab_pin.sym} -160 -30 0 1 {name=l10 sig_type=std_logic lab=IN}
T {Base feed 1.36 kohm
Keeps the base node time constant within 15 ns at slow_cold.
Scaled inversely to the cell current so that every base drop matches the reference's.} -420 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 160 0 0 {name=R2
w=42u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N -100 130 -100 110 {lab=EMITTER}
C {lab_pin.sym} -100 110 0 1 {name=l11 sig_type=std_logic lab=EMITTER}
N -100 190 -100 210 {lab=VSS}
C {lab_pin.sym} -100 210 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -40 160 0 0 {name=R3
w=42u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N -40 130 -40 110 {lab=EMITTER}
C {lab_pin.sym} -40 110 0 1 {name=l13 sig_type=std_logic lab=EMITTER}
N -40 190 -40 210 {lab=VSS}
C {lab_pin.sym} -40 210 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 20 160 0 0 {name=R4
w=42u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 20 130 20 110 {lab=EMITTER}
C {lab_pin.sym} 20 110 0 1 {name=l15 sig_type=std_logic lab=EMITTER}
N 20 190 20 210 {lab=VSS}
C {lab_pin.sym} 20 210 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 80 160 0 0 {name=R5
w=42u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 80 130 80 110 {lab=EMITTER}
C {lab_pin.sym} 80 110 0 1 {name=l17 sig_type=std_logic lab=EMITTER}
N 80 190 80 210 {lab=VSS}
C {lab_pin.sym} 80 210 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 140 160 0 0 {name=R6
w=42u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 140 130 140 110 {lab=EMITTER}
C {lab_pin.sym} 140 110 0 1 {name=l19 sig_type=std_logic lab=EMITTER}
N 140 190 140 210 {lab=VSS}
C {lab_pin.sym} 140 210 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Ballast 5 x 4.8 ohm = 0.95 ohm, unbypassed
Larger than in cell B to set the split between the cell currents.} -120 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_rfcmim.sym} -260 120 0 0 {name=C1
model=cap_rfcmim
w=9.635u
l=9.635u
wfeed=5u
spiceprefix=X}
N -260 90 -260 70 {lab=IN}
C {lab_pin.sym} -260 70 0 1 {name=l21 sig_type=std_logic lab=IN}
N -260 150 -260 170 {lab=VSS}
C {lab_pin.sym} -260 170 0 1 {name=l22 sig_type=std_logic lab=VSS}
N -290 120 -310 120 {lab=VSS}
C {lab_pin.sym} -310 120 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 260 120 0 0 {name=C2
model=cap_rfcmim
w=10.045u
l=10.045u
wfeed=5u
spiceprefix=X}
N 260 90 260 70 {lab=OUT}
C {lab_pin.sym} 260 70 0 1 {name=l24 sig_type=std_logic lab=OUT}
N 260 150 260 170 {lab=VSS}
C {lab_pin.sym} 260 170 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 230 120 210 120 {lab=VSS}
C {lab_pin.sym} 210 120 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Pads 146 fF (IN) and 160 fF (OUT), effective values at 26 GHz
First sized to complete C1 = 265.3 fF with the cell capacitance in circuit
(Miller part included), then trimmed in the whole amplifier over corners,
where wire loads, the DC-block plate and the coil tuning take the rest.} 200 200 0 0 0.25 0.25 {}
