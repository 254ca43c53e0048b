v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 117.5 -42.5 122.5 -37.5 {name=iref dir=out sim_pinnumber=1}
B 5 117.5 -2.5 122.5 2.5 {name=iref2 dir=out sim_pinnumber=2}
B 5 117.5 37.5 122.5 42.5 {name=iref4 dir=out sim_pinnumber=3}
B 5 -122.5 -82.5 -117.5 -77.5 {name=trim0 dir=in sim_pinnumber=4}
B 5 -122.5 -42.5 -117.5 -37.5 {name=trim1 dir=in sim_pinnumber=5}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim2 dir=in sim_pinnumber=6}
B 5 -122.5 37.5 -117.5 42.5 {name=trim3 dir=in sim_pinnumber=7}
B 5 -122.5 77.5 -117.5 82.5 {name=trim4 dir=in sim_pinnumber=8}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout sim_pinnumber=9}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout sim_pinnumber=10}
T {iref} 95 -46 0 1 0.2 0.2 {}
T {iref2} 95 -6 0 1 0.2 0.2 {}
T {iref4} 95 34 0 1 0.2 0.2 {}
T {trim0} -95 -86 0 0 0.2 0.2 {}
T {trim1} -95 -46 0 0 0.2 0.2 {}
T {trim2} -95 -6 0 0 0.2 0.2 {}
T {trim3} -95 34 0 0 0.2 0.2 {}
T {trim4} -95 74 0 0 0.2 0.2 {}
T {vdd} 5 -136 0 0 0.2 0.2 {}
T {vss} 5 124 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.35 0.35 {hcenter=true}
T {@name} 0 10 0 0 0.25 0.25 {hcenter=true}
T {Banba reference, 5-bit trim} 0 40 0 0 0.18 0.18 {hcenter=true}
