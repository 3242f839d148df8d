v {xschem version=3.4.8RC file_version=1.3
* ----------------------------------------------------------------------------
* cfoa.sym    Symbol of the class-AB CFOA
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 30 -100 30 {}
L 4 100 -30 120 -30 {}
L 4 100 30 120 30 {}
L 4 -60 60 -60 80 {}
L 4 -60 -80 -60 -60 {}
L 4 -20 60 -20 80 {}
L 4 -20 -80 -20 -60 {}
L 4 40 -80 40 -60 {}
L 4 40 60 40 80 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=Y dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=X dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=Z dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=W dir=out}
B 5 -62.5 77.5 -57.5 82.5 {name=VBN dir=in}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VBP dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=VBNC dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VBPC dir=in}
B 5 37.5 -82.5 42.5 -77.5 {name=VDD dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {Y} -94 -38 0 0 0.25 0.25 {}
T {X} -94 22 0 0 0.25 0.25 {}
T {Z} 94 -38 0 1 0.25 0.25 {}
T {W} 94 22 0 1 0.25 0.25 {}
T {VBP} -60 -56 0 0 0.18 0.18 {hcenter=true}
T {VBPC} -20 -56 0 0 0.18 0.18 {hcenter=true}
T {VDD} 40 -56 0 0 0.18 0.18 {hcenter=true}
T {VBN} -60 46 0 0 0.18 0.18 {hcenter=true}
T {VBNC} -20 46 0 0 0.18 0.18 {hcenter=true}
T {VSS} 40 46 0 0 0.18 0.18 {hcenter=true}
T {CFOA} 0 -14 0 0 0.4 0.4 {hcenter=true}
T {@name} 105 -78 0 0 0.25 0.25 {}
T {@symname} 105 64 0 0 0.2 0.2 {}
