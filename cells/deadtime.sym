v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -152.5 -42.5 -147.5 -37.5 {name=NON dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=PON dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=GN_SENSE dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=GP_SENSE dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=NDRV dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=PDRV dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=STROBE dir=out}
B 5 147.5 17.5 152.5 22.5 {name=VDDC dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=VSS dir=inout}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -62 0 0 0.2 0.2 {}
P 4 5 130 -50 -130 -50 -130 50 130 50 130 -50 {}
L 4 -150 -40 -130 -40 {}
T {NON} -125 -44 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
T {PON} -125 -24 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {GN_SENSE} -125 -4 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
T {GP_SENSE} -125 16 0 0 0.2 0.2 {}
L 4 130 -40 150 -40 {}
T {NDRV} 125 -44 0 1 0.2 0.2 {}
L 4 130 -20 150 -20 {}
T {PDRV} 125 -24 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
T {STROBE} 125 -4 0 1 0.2 0.2 {}
L 7 130 20 150 20 {}
T {VDDC} 125 16 0 1 0.2 0.2 {}
L 7 130 40 150 40 {}
T {VSS} 125 36 0 1 0.2 0.2 {}
