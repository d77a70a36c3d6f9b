v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=stack3_merged"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 -60 30 -40 30 {}
L 4 40 0 60 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=D dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=G1 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=G2 dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=G3 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=S dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
T {D} 5 -77 0 0 0.2 0.2 {}
T {G1} -37 23 0 0 0.2 0.2 {}
T {G2} -37 -7 0 0 0.2 0.2 {}
T {G3} -37 -37 0 0 0.2 0.2 {}
T {S} 5 62 0 0 0.2 0.2 {}
T {B} 30 -7 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {@cell} 45 -40 0 0 0.2 0.2 {}
