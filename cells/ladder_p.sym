v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -152.5 -62.5 -147.5 -57.5 {name=START dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=CODE0 dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=CODE1 dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=CODE2 dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=CODE3 dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=CODE4 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=TRIM0 dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=TRIM1 dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=TRIM2 dir=in}
B 5 147.5 -62.5 152.5 -57.5 {name=PB dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=RDY dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=PON dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=VDDC dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=VSS dir=inout}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 140 130 140 130 -80 {}
L 4 -150 -60 -130 -60 {}
T {START} -125 -64 0 0 0.2 0.2 {}
L 4 -150 -40 -130 -40 {}
T {CODE0} -125 -44 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
T {CODE1} -125 -24 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {CODE2} -125 -4 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
T {CODE3} -125 16 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
T {CODE4} -125 36 0 0 0.2 0.2 {}
L 7 130 -60 150 -60 {}
T {PB} 125 -64 0 1 0.2 0.2 {}
L 4 -150 60 -130 60 {}
T {RDY} -125 56 0 0 0.2 0.2 {}
L 4 130 -40 150 -40 {}
T {PON} 125 -44 0 1 0.2 0.2 {}
L 7 130 -20 150 -20 {}
T {VDDC} 125 -24 0 1 0.2 0.2 {}
L 7 130 0 150 0 {}
T {VSS} 125 -4 0 1 0.2 0.2 {}
L 4 -150 80 -130 80 {}
T {TRIM0} -125 76 0 0 0.2 0.2 {}
L 4 -150 100 -130 100 {}
T {TRIM1} -125 96 0 0 0.2 0.2 {}
L 4 -150 120 -130 120 {}
T {TRIM2} -125 116 0 0 0.2 0.2 {}
