v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 -70 30 70 30 {}
L 4 -70 -30 -70 30 {}
L 4 70 -30 70 30 {}
L 7 -90 0 -70 0 {}
T {IN} -65 -6 0 0 0.2 0.2 {}
L 7 0 -50 0 -30 {}
T {VDD} -10 -27 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=IN dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
L 7 0 30 0 50 {}
T {VSS} -10 15 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -70 -70 0 0 0.25 0.25 {}
T {@name} -70 -50 0 0 0.2 0.2 {}
