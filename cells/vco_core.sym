v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="tools/schgen.py from cells/vco_core.devices"
}
V {}
S {}
E {}
B 4 -80 -20 80 300 {}
T {@symname} -70 -40 0 0 0.3 0.3 {}
T {@name} -70 305 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TP dir=inout}
L 4 -100 40 -80 40 {}
T {TP} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TN dir=inout}
L 4 -100 60 -80 60 {}
T {TN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TAILG dir=in}
L 4 -100 80 -80 80 {}
T {TAILG} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VCTRL dir=in}
L 4 -100 100 -80 100 {}
T {VCTRL} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=PD dir=in}
L 4 -100 120 -80 120 {}
T {PD} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=BANK0 dir=in}
L 4 -100 140 -80 140 {}
T {BANK0} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=BANK1 dir=in}
L 4 -100 160 -80 160 {}
T {BANK1} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=BANK2 dir=in}
L 4 -100 180 -80 180 {}
T {BANK2} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=FSK0 dir=in}
L 4 -100 200 -80 200 {}
T {FSK0} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=FSK1 dir=in}
L 4 -100 220 -80 220 {}
T {FSK1} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=VARP dir=in}
L 4 -100 240 -80 240 {}
T {VARP} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=VARN dir=in}
L 4 -100 260 -80 260 {}
T {VARN} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=BYP dir=in}
L 4 -100 280 -80 280 {}
T {BYP} -75 274 0 0 0.2 0.2 {}
