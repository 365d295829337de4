v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 90 60 90 {}
L 4 -60 -10 -60 90 {}
L 4 60 -10 60 90 {}
T {@symname} -50 95 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7 -77.5 12 {name=ck1g dir=in}
T {ck1g} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27 -77.5 32 {name=rstb dir=in}
T {rstb} -55 24 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7 82.5 12 {name=ck500 dir=out}
T {ck500} 55 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27 82.5 32 {name=ck250 dir=out}
T {ck250} 55 24 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
B 5 77.5 47 82.5 52 {name=VDD dir=inout}
T {VDD} 55 44 0 1 0.15 0.15 {}
L 4 60 70 80 70 {}
B 5 77.5 67 82.5 72 {name=VSS dir=inout}
T {VSS} 55 64 0 1 0.15 0.15 {}
