v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 300 {}
T {@symname} -70 -40 0 0 0.25 0.25 {}
T {@name} -70 -60 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=b0 dir=in}
T {b0} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=b1 dir=in}
T {b1} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=b2 dir=in}
T {b2} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=b3 dir=in}
T {b3} -75 54 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=above0_n dir=out}
T {above0_n} 75 -6 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=above1_n dir=out}
T {above1_n} 75 14 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=above2_n dir=out}
T {above2_n} 75 34 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=above3_n dir=out}
T {above3_n} 75 54 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=above4_n dir=out}
T {above4_n} 75 74 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=above5_n dir=out}
T {above5_n} 75 94 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=above6_n dir=out}
T {above6_n} 75 114 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=above7_n dir=out}
T {above7_n} 75 134 0 1 0.15 0.15 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=above8_n dir=out}
T {above8_n} 75 154 0 1 0.15 0.15 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=above9_n dir=out}
T {above9_n} 75 174 0 1 0.15 0.15 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=above10_n dir=out}
T {above10_n} 75 194 0 1 0.15 0.15 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=above11_n dir=out}
T {above11_n} 75 214 0 1 0.15 0.15 {}
L 4 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=above12_n dir=out}
T {above12_n} 75 234 0 1 0.15 0.15 {}
L 4 100 260 80 260 {}
B 5 97.5 257.5 102.5 262.5 {name=above13_n dir=out}
T {above13_n} 75 254 0 1 0.15 0.15 {}
L 4 100 280 80 280 {}
B 5 97.5 277.5 102.5 282.5 {name=above14_n dir=out}
T {above14_n} 75 274 0 1 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
T {VDD} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
T {VSS} -75 94 0 0 0.15 0.15 {}
