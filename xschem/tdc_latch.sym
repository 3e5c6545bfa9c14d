v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=C dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=K dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {C} -55 -26.25 0 0 0.2 0.2 {}
T {D} -55 13.75 0 0 0.2 0.2 {}
T {K} -55 33.75 0 0 0.2 0.2 {}
T {Q} 55 -6.25 0 1 0.2 0.2 {}
T {VDD} 0 -40 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true vcenter=true}
