v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="tools/schgen.py from cells/por.devices"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
T {@symname} -70 -40 0 0 0.3 0.3 {}
T {@name} -70 65 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RSTB dir=out}
L 4 -100 40 -80 40 {}
T {RSTB} -75 34 0 0 0.2 0.2 {}
