v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist driver"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -60 100 -60 {}
L 4 80 60 100 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=DP dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=DN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VS dir=inout}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {INP} -75 -47 0 0 0.2 0.2 {}
T {INN} -75 33 0 0 0.2 0.2 {}
T {DP} 50 -67 0 0 0.2 0.2 {}
T {DN} 50 53 0 0 0.2 0.2 {}
T {OUTP} 35 -27 0 0 0.2 0.2 {}
T {OUTN} 35 13 0 0 0.2 0.2 {}
T {VS} 33 -95 0 0 0.2 0.2 {}
T {VDD} -50 -95 0 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {driver} -20 -10 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
