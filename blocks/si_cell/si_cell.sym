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
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -90 -100 -90 {}
L 4 120 -90 100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 90 -100 90 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=in dir=in sim_pinnumber=1}
B 5 117.5 -92.5 122.5 -87.5 {name=out dir=out sim_pinnumber=2}
B 5 -122.5 -32.5 -117.5 -27.5 {name=phi1 dir=in sim_pinnumber=3}
B 5 -122.5 -12.5 -117.5 -7.5 {name=phi1b dir=in sim_pinnumber=4}
B 5 -122.5 7.5 -117.5 12.5 {name=phi2 dir=in sim_pinnumber=5}
B 5 -122.5 87.5 -117.5 92.5 {name=ibias dir=in sim_pinnumber=6}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout sim_pinnumber=7}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout sim_pinnumber=8}
B 5 -122.5 27.5 -117.5 32.5 {name=phi2b dir=in sim_pinnumber=9}
B 5 -122.5 47.5 -117.5 52.5 {name=phimb dir=in sim_pinnumber=10}
B 5 -122.5 -72.5 -117.5 -67.5 {name=phi1a dir=in sim_pinnumber=11}
B 5 -122.5 -52.5 -117.5 -47.5 {name=phi1ab dir=in sim_pinnumber=12}
T {in} -95 -96 0 0 0.2 0.2 {}
T {out} 95 -96 0 1 0.2 0.2 {}
T {phi1a} -95 -76 0 0 0.2 0.2 {}
T {phi1ab} -95 -56 0 0 0.2 0.2 {}
T {phi1} -95 -36 0 0 0.2 0.2 {}
T {phi1b} -95 -16 0 0 0.2 0.2 {}
T {phi2} -95 4 0 0 0.2 0.2 {}
T {phi2b} -95 24 0 0 0.2 0.2 {}
T {phimb} -95 44 0 0 0.2 0.2 {}
T {ibias} -95 84 0 0 0.2 0.2 {}
T {vdd} 5 -116 0 0 0.2 0.2 {}
T {vss} 5 104 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.35 0.35 {hcenter=true}
T {@name} 0 10 0 0 0.25 0.25 {hcenter=true}
T {switched-current memory} 0 80 0 0 0.18 0.18 {hcenter=true}
