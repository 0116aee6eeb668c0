v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
brand60_term_in.sch    60 GHz base line termination
----------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=IN}
C {iopin.sym} -380 -350 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1
w=10u
l=3.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -130 0 -150 {lab=IN}
C {lab_pin.sym} 0 -150 0 1 {name=l3 sig_type=std_logic lab=IN}
N 0 -70 0 -50 {lab=GROUND}
C {lab_pin.sym} 0 -50 0 1 {name=l4 sig_type=std_logic lab=GROUND}
C {sg13g2_pr/rppd.sym} 60 -100 0 0 {name=R2
w=10u
l=3.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 60 -130 60 -150 {lab=IN}
C {lab_pin.sym} 60 -150 0 1 {name=l5 sig_type=std_logic lab=IN}
N 60 -70 60 -50 {lab=GROUND}
C {lab_pin.sym} 60 -50 0 1 {name=l6 sig_type=std_logic lab=GROUND}
T {Rt1 2 x 95 ohm = 48 ohm
Near the 46 ohm of the inner end. A higher Rt1 took mu below 1 in band
with fast HBTs and wcs resistors at -40 C.} 120 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_rfcmim.sym} 0 100 0 0 {name=C1
model=cap_rfcmim
w=10u
l=10u
wfeed=5u
spiceprefix=X}
N 0 70 0 50 {lab=GROUND}
C {lab_pin.sym} 0 50 0 1 {name=l7 sig_type=std_logic lab=GROUND}
N 0 130 0 150 {lab=VSS}
C {lab_pin.sym} 0 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
N -30 100 -50 100 {lab=VSS}
C {lab_pin.sym} -50 100 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {RF ground, four 10 um plates, about 0.8 pF at 60 GHz
A 36 um plate is past its series resonance there.} 480 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_rfcmim.sym} 120 100 0 0 {name=C2
model=cap_rfcmim
w=10u
l=10u
wfeed=5u
spiceprefix=X}
N 120 70 120 50 {lab=GROUND}
C {lab_pin.sym} 120 50 0 1 {name=l26 sig_type=std_logic lab=GROUND}
N 120 130 120 150 {lab=VSS}
C {lab_pin.sym} 120 150 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 90 100 70 100 {lab=VSS}
C {lab_pin.sym} 70 100 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 240 100 0 0 {name=C3
model=cap_rfcmim
w=10u
l=10u
wfeed=5u
spiceprefix=X}
N 240 70 240 50 {lab=GROUND}
C {lab_pin.sym} 240 50 0 1 {name=l29 sig_type=std_logic lab=GROUND}
N 240 130 240 150 {lab=VSS}
C {lab_pin.sym} 240 150 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 210 100 190 100 {lab=VSS}
C {lab_pin.sym} 190 100 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_rfcmim.sym} 360 100 0 0 {name=C4
model=cap_rfcmim
w=10u
l=10u
wfeed=5u
spiceprefix=X}
N 360 70 360 50 {lab=GROUND}
C {lab_pin.sym} 360 50 0 1 {name=l32 sig_type=std_logic lab=GROUND}
N 360 130 360 150 {lab=VSS}
C {lab_pin.sym} 360 150 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 330 100 310 100 {lab=VSS}
C {lab_pin.sym} 310 100 0 0 {name=l34 sig_type=std_logic lab=VSS}
