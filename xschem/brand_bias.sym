v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 7 -90 -30 -70 -30 {}
T {IREF} -65 -36 0 0 0.2 0.2 {}
L 7 -90 -10 -70 -10 {}
T {TRIM1} -65 -16 0 0 0.2 0.2 {}
L 7 -90 10 -70 10 {}
T {TRIM0} -65 4 0 0 0.2 0.2 {}
L 7 -90 30 -70 30 {}
T {EN} -65 24 0 0 0.2 0.2 {}
L 7 70 -20 90 -20 {}
T {VB} 65 -26 0 1 0.2 0.2 {}
L 7 0 -70 0 -50 {}
T {VDD} -10 -47 0 0 0.2 0.2 {}
L 7 0 50 0 70 {}
T {VSS} -10 35 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=IREF dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=TRIM1 dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=TRIM0 dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=EN dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=VB dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -70 -90 0 0 0.25 0.25 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
