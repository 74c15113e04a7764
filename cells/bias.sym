v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="tools/schgen.py from cells/bias.devices"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
T {@symname} -70 -40 0 0 0.3 0.3 {}
T {@name} -70 145 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in}
L 4 -100 40 -80 40 {}
T {PD} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TAILG dir=out}
L 4 -100 60 -80 60 {}
T {TAILG} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VARP dir=out}
L 4 -100 80 -80 80 {}
T {VARP} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VARN dir=out}
L 4 -100 100 -80 100 {}
T {VARN} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=BYP dir=out}
L 4 -100 120 -80 120 {}
T {BYP} -75 114 0 0 0.2 0.2 {}
