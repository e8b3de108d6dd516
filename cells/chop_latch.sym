v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=enb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vddd dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vssd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vsub dir=inout}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} -40 25 0 0 0.2 0.2 {}
T {d} -55 -26 0 0 0.15 0.15 {}
T {en} -55 -6 0 0 0.15 0.15 {}
T {enb} -55 14 0 0 0.15 0.15 {}
T {q} 45 -26 0 0 0.15 0.15 {}
T {qb} 40 14 0 0 0.15 0.15 {}
