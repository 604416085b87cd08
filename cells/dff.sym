v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist dff"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 -8 -32 0 {}
L 4 -32 0 -40 8 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=CK dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {D} -36 -28 0 0 0.15 0.15 {}
T {CK} -30 -6 0 0 0.15 0.15 {}
T {Q} 26 -28 0 0 0.15 0.15 {}
T {@name} -40 -56 0 0 0.15 0.15 {}
T {dff} -10 10 0 0 0.2 0.2 {}
T {netlisted as an instance line only (type primitive): the dff subcircuit is build/dff.spice from cells/dff.sch} -40 70 0 0 0.1 0.1 {}
