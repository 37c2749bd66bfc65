v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 300 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ISUM dir=in}
L 4 -120 40 -100 40 {}
T {ISUM} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=LEVEL0 dir=in}
L 4 -120 60 -100 60 {}
T {LEVEL0} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=LEVEL1 dir=in}
L 4 -120 80 -100 80 {}
T {LEVEL1} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=LEVEL2 dir=in}
L 4 -120 100 -100 100 {}
T {LEVEL2} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=LEVEL3 dir=in}
L 4 -120 120 -100 120 {}
T {LEVEL3} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=LEVEL4 dir=in}
L 4 -120 140 -100 140 {}
T {LEVEL4} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=LEVEL5 dir=in}
L 4 -120 160 -100 160 {}
T {LEVEL5} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=LEVEL6 dir=in}
L 4 -120 180 -100 180 {}
T {LEVEL6} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=LEVEL7 dir=in}
L 4 -120 200 -100 200 {}
T {LEVEL7} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=TEST_EN dir=in}
L 4 -120 220 -100 220 {}
T {TEST_EN} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=TEST_SEL1 dir=in}
L 4 -120 240 -100 240 {}
T {TEST_SEL1} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=IOUT dir=out}
L 4 -120 260 -100 260 {}
T {IOUT} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=ITEST dir=out}
L 4 -120 280 -100 280 {}
T {ITEST} -95 274 0 0 0.2 0.2 {}
T {@symname} -90 310 0 0 0.25 0.25 {}
T {@name} -90 -45 0 0 0.25 0.25 {}
