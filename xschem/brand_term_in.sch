v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
brand_term_in.sch    Base line termination
----------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=IN}
C {iopin.sym} -380 -350 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1
w=10u
l=5.415u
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
l=5.415u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 60 -130 60 -150 {lab=IN}
C {lab_pin.sym} 60 -150 0 1 {name=l5 sig_type=std_logic lab=IN}
N 60 -70 60 -50 {lab=GROUND}
C {lab_pin.sym} 60 -50 0 1 {name=l6 sig_type=std_logic lab=GROUND}
T {Rt1 2 x 148 ohm = 74 ohm
Set above 50 ohm in the whole amplifier over corners and crossings, because its
noise current reaches both cells in phase near the centre. S11 stays below -9 dB.} 120 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_rfcmim.sym} 0 100 0 0 {name=C1
model=cap_rfcmim
w=36u
l=36u
wfeed=20u
spiceprefix=X}
N 0 70 0 50 {lab=GROUND}
C {lab_pin.sym} 0 50 0 1 {name=l7 sig_type=std_logic lab=GROUND}
N 0 130 0 150 {lab=VSS}
C {lab_pin.sym} 0 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
N -30 100 -50 100 {lab=VSS}
C {lab_pin.sym} -50 100 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {RF ground 1.9 pF, series resonance near 27 GHz} 60 80 0 0 0.25 0.25 {}
