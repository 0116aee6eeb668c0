v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
brand60_term_out.sch    60 GHz collector line termination
----------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=IN}
C {iopin.sym} -380 -350 0 0 {name=p2 lab=VDD}
C {iopin.sym} -380 -320 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=10u
l=3.74u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -30 0 -50 {lab=VDD}
C {lab_pin.sym} 0 -50 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 0 30 0 50 {lab=IN}
C {lab_pin.sym} 0 50 0 1 {name=l4 sig_type=std_logic lab=IN}
C {sg13g2_pr/rppd.sym} 60 0 0 0 {name=R2
w=10u
l=3.74u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 60 -30 60 -50 {lab=VDD}
C {lab_pin.sym} 60 -50 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 60 30 60 50 {lab=IN}
C {lab_pin.sym} 60 50 0 1 {name=l6 sig_type=std_logic lab=IN}
T {Rt2 2 x 104 ohm = 52 ohm
Held near the inner end's level for the same stability crossing.} 120 -60 0 0 0.25 0.25 {}
