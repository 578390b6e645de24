v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 147.5 -42.5 152.5 -37.5 {name=IB1 dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=IB2 dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=RDY dir=out}
B 5 147.5 17.5 152.5 22.5 {name=VDDC dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=VSS dir=inout}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
L 4 130 -40 150 -40 {}
T {IB1} 125 -44 0 1 0.2 0.2 {}
L 4 130 -20 150 -20 {}
T {IB2} 125 -24 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
T {RDY} 125 -4 0 1 0.2 0.2 {}
L 7 130 20 150 20 {}
T {VDDC} 125 16 0 1 0.2 0.2 {}
L 7 130 40 150 40 {}
T {VSS} 125 36 0 1 0.2 0.2 {}
