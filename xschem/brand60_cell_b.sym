v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 7 -90 -10 -70 -10 {}
T {IN} -65 -16 0 0 0.2 0.2 {}
L 7 -90 10 -70 10 {}
T {VB} -65 4 0 0 0.2 0.2 {}
L 7 70 -10 90 -10 {}
T {OUT} 65 -16 0 1 0.2 0.2 {}
L 7 -30 40 -30 60 {}
T {VE} -40 25 0 0 0.2 0.2 {}
L 7 30 40 30 60 {}
T {VSS} 20 25 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=IN dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=OUT dir=out}
B 5 -92.5 7.5 -87.5 12.5 {name=VB dir=in}
B 5 -32.5 57.5 -27.5 62.5 {name=VE dir=inout}
B 5 27.5 57.5 32.5 62.5 {name=VSS dir=inout}
T {@symname} -70 -80 0 0 0.25 0.25 {}
T {@name} -70 -60 0 0 0.2 0.2 {}
