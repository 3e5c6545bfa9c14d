v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 40 100 40 {}
L 4 -50 70 -50 90 {}
L 4 50 70 50 90 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CI dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=CO dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=DI dir=in}
B 5 97.5 37.5 102.5 42.5 {name=DO dir=out}
B 5 -52.5 87.5 -47.5 92.5 {name=TC[15:0] dir=inout}
B 5 47.5 87.5 52.5 92.5 {name=TD[15:0] dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 0 -110 0 0 0.2 0.2 {hcenter=true}
T {CI} -75 -46.25 0 0 0.2 0.2 {}
T {CO} 75 -46.25 0 1 0.2 0.2 {}
T {DI} -75 33.75 0 0 0.2 0.2 {}
T {DO} 75 33.75 0 1 0.2 0.2 {}
T {TC[15:0]} -50 60 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {TD[15:0]} 50 60 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {VDD} 0 -60 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true vcenter=true}
