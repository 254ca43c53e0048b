v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {template: each device size is a name (W_M1, L_M1, M_M1 ...) that hoard-bias size si-cell fills in} -300 -360 0 0 0.4 0.4 {}
T {si_cell -- switched-current memory cell (regulated-cascode memory M1/M2, gate switch S1, hold cap CH, Miller amplifier A2)} -300 -300 0 0 0.6 0.6 {}
T {ports (.subckt order): in out phi1 phi1b phi2 ibias vdd vss phi2b phimb phi1a phi1ab        supply 1.2 V, IHP SG13G2 sg13_lv devices} -300 -250 0 0 0.4 0.4 {}
T {control phases} -300 190 0 0 0.35 0.35 {}
T {Bias: IBIAS_UA uA into ibias (MB0 with
its cascode MB0C), mirrored by MB1
into the PMOS diode MPB (vbp) and by
MB2 into MPC (vbpc); MB0C/MB1C cascode
the vbp leg (wide-swing: gates on vcn,
made by MPN into the diode MBN), so
J does not follow the supply} -120 800 0 0 0.35 0.35 {}
T {J: cascoded PMOS source, J_UA uA
MP1 (m=M_MP1) + cascode MP2 (m=M_MP2)} 980 -160 0 0 0.35 0.35 {}
T {A1 regulating amplifier
MA + load MAL: holds d,
drives the M2 gate ncg} 560 380 0 0 0.35 0.35 {}
T {M2 cascode over M1 memory;
M1 = 2 halves, common centroid
with the dummy MD} 1000 800 0 0 0.35 0.35 {}
T {S1 gate switch (NMOS), closed in phi1a, which opens
ahead of phi1 (advanced sampling phase); S1D half-width
dummy on phi1ab, phi1a's complement (charge-injection cancel)} 1360 800 0 0 0.35 0.35 {}
T {S_in: in -> X during phi1} 1540 -160 0 0 0.35 0.35 {}
T {S_out: X -> out during phi2} 2020 -160 0 0 0.35 0.35 {}
T {CH: hold capacitance on G} 2340 800 0 0 0.35 0.35 {}
T {A2 Miller amplifier, on only while phimb
is low inside phi1a (MMT connects the load
MML to vdd; when off, the NMOS clamp MMC
holds m at vss, so CM is referred to M1's source);
CM from G to its output m} 2500 -220 0 0 0.35 0.35 {}
N 20 710 20 760 {}
N 20 680 80 680 {}
N 20 560 20 620 {}
N -20 680 -40 680 {}
N -40 680 -40 620 {}
N -40 620 20 620 {}
N 220 680 200 680 {}
N 260 710 260 760 {}
N 260 680 320 680 {}
N 260 30 260 -40 {}
N 260 60 320 60 {}
N 220 60 200 60 {}
N 200 60 200 120 {}
N 200 120 260 120 {}
N 260 90 260 120 {}
N 260 120 260 530 {}
N 260 590 260 650 {}
N 260 560 320 560 {}
N 220 560 200 560 {}
N 460 680 440 680 {}
N 500 710 500 760 {}
N 500 680 560 680 {}
N 500 30 500 -40 {}
N 500 60 560 60 {}
N 460 60 440 60 {}
N 440 60 440 120 {}
N 440 120 500 120 {}
N 500 90 500 120 {}
N 500 120 500 650 {}
N 860 270 860 -40 {}
N 860 300 800 300 {}
N 900 300 920 300 {}
N 860 510 860 760 {}
N 860 480 800 480 {}
N 860 330 860 380 {}
N 860 380 860 420 {}
N 860 420 860 450 {}
N 860 420 1020 420 {}
N 900 480 1060 480 {}
N 1060 30 1060 -40 {}
N 1060 60 1120 60 {}
N 1020 60 1000 60 {}
N 1060 180 1120 180 {}
N 1020 180 1000 180 {}
N 1060 90 1060 120 {}
N 1060 120 1060 150 {}
N 1060 210 1060 300 {}
N 1060 300 1060 390 {}
N 1060 420 1120 420 {}
N 1060 450 1060 480 {}
N 1060 480 1060 560 {}
N 1060 560 1060 650 {}
N 1060 710 1060 760 {}
N 1060 680 1120 680 {}
N 1020 680 1000 680 {}
N 1300 710 1300 760 {}
N 1300 680 1360 680 {}
N 1260 680 1240 680 {}
N 1300 650 1300 630 {}
N 1060 300 1160 300 {}
N 1160 300 1420 300 {}
N 1420 300 1580 300 {}
N 1580 300 1820 300 {}
N 1820 300 2060 300 {}
N 2060 300 2300 300 {}
N 1420 300 1420 390 {}
N 1420 420 1480 420 {}
N 1380 420 1360 420 {}
N 1420 540 1480 540 {}
N 1380 540 1360 540 {}
N 1420 450 1420 480 {}
N 1420 480 1420 510 {}
N 1420 570 1420 590 {}
N 1580 180 1640 180 {}
N 1540 180 1520 180 {}
N 1820 180 1880 180 {}
N 1780 180 1760 180 {}
N 1580 150 1580 120 {}
N 1580 120 1660 120 {}
N 1660 120 1820 120 {}
N 1820 120 1820 150 {}
N 1660 60 1660 120 {}
N 1580 210 1580 300 {}
N 1820 210 1820 300 {}
N 2060 180 2120 180 {}
N 2020 180 2000 180 {}
N 2300 180 2360 180 {}
N 2260 180 2240 180 {}
N 2060 150 2060 120 {}
N 2060 120 2140 120 {}
N 2140 120 2300 120 {}
N 2300 120 2300 150 {}
N 2140 60 2140 120 {}
N 2060 210 2060 300 {}
N 2300 210 2300 300 {}
N 1420 480 1900 480 {}
N 1900 480 2460 480 {}
N 2460 360 2460 480 {}
N 2460 480 2460 530 {}
N 2460 590 2460 760 {}
N 2460 360 2580 360 {}
N 2580 360 2680 360 {}
N 2580 300 2580 360 {}
N 2580 240 2580 200 {}
N 2580 200 2720 200 {}
N 2720 60 2780 60 {}
N 2680 60 2660 60 {}
N 2660 60 2660 120 {}
N 2660 120 2720 120 {}
N 2720 90 2720 120 {}
N 2720 120 2720 140 {}
N 2720 140 2720 200 {}
N 2720 200 2720 330 {}
N 2720 360 2780 360 {}
N 2720 390 2720 430 {}
N -120 -40 260 -40 {}
N 260 -40 500 -40 {}
N 500 -40 860 -40 {}
N 860 -40 1060 -40 {}
N 1060 -40 2720 -40 {}
N -120 760 20 760 {}
N 20 760 260 760 {}
N 260 760 500 760 {}
N 500 760 860 760 {}
N 860 760 1060 760 {}
N 1060 760 1300 760 {}
N 1300 760 2460 760 {}
N 2460 760 2720 760 {}
C {ipin.sym} 1660 60 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} 2140 60 0 0 {name=p2 lab=out sim_pinnumber=2}
C {ipin.sym} -300 240 0 0 {name=p3 lab=phi1 sim_pinnumber=3}
C {ipin.sym} -300 280 0 0 {name=p4 lab=phi1b sim_pinnumber=4}
C {ipin.sym} -300 320 0 0 {name=p5 lab=phi2 sim_pinnumber=5}
C {ipin.sym} 20 560 0 0 {name=p6 lab=ibias sim_pinnumber=6}
C {iopin.sym} -120 -40 0 1 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} -120 760 0 1 {name=p8 lab=vss sim_pinnumber=8}
C {ipin.sym} -300 360 0 0 {name=p9 lab=phi2b sim_pinnumber=9}
C {ipin.sym} -300 400 0 0 {name=p10 lab=phimb sim_pinnumber=10}
C {ipin.sym} -300 440 0 0 {name=p11 lab=phi1a sim_pinnumber=11}
C {ipin.sym} -300 480 0 0 {name=p12 lab=phi1ab sim_pinnumber=12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MB0
l=L_MB0
w=W_MB0
ng=1
m=M_MB0
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 680 0 0 {name=MB1
l=L_MB1
w=W_MB1
ng=1
m=M_MB1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 680 0 0 {name=MB2
l=L_MB2
w=W_MB2
ng=1
m=M_MB2
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 60 0 0 {name=MPB
l=L_MPB
w=W_MPB
ng=1
m=M_MPB
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 60 0 0 {name=MPC
l=L_MPC
w=W_MPC
ng=1
m=M_MPC
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MP1
l=L_MP1
w=W_MP1
ng=1
m=M_MP1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 180 0 0 {name=MP2
l=L_MP2
w=W_MP2
ng=1
m=M_MP2
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=M1
l=L_M1
w=W_M1
ng=1
m=M_M1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 680 0 0 {name=MD
l=L_MD
w=W_MD
ng=1
m=M_MD
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 420 0 0 {name=M2
l=L_M2
w=W_M2
ng=1
m=M_M2
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 480 0 1 {name=MA
l=L_MA
w=W_MA
ng=1
m=M_MA
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 1 {name=MAL
l=L_MAL
w=W_MAL
ng=1
m=M_MAL
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=S1
l=L_S1
w=W_S1
ng=1
m=M_S1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=S1D
l=L_S1D
w=W_S1D
ng=1
m=M_S1D
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 180 0 0 {name=SINN
l=L_SINN
w=W_SINN
ng=1
m=M_SINN
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 180 2 1 {name=SINP
l=L_SINP
w=W_SINP
ng=1
m=M_SINP
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 180 2 1 {name=SOUTN
l=L_SOUTN
w=W_SOUTN
ng=1
m=M_SOUTN
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 180 0 0 {name=SOUTP
l=L_SOUTP
w=W_SOUTP
ng=1
m=M_SOUTP
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2460 560 0 0 {name=CH
model=cap_cmim
w=W_CH
l=L_CH
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 360 0 0 {name=MM1
l=L_MM1
w=W_MM1
ng=1
m=M_MM1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 60 0 0 {name=MML
l=L_MML
w=W_MML
ng=1
m=M_MML
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2580 270 2 0 {name=CM
model=cap_cmim
w=W_CM
l=L_CM
m=1
spiceprefix=X}
C {lab_pin.sym} 80 680 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 680 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 680 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 60 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 680 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 560 680 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 60 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 60 0 0 {name=l23 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 800 300 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 800 480 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 380 0 0 {name=l29 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1120 60 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 60 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 180 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 180 0 0 {name=l35 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1060 120 0 0 {name=l36 sig_type=std_logic lab=nj}
C {lab_pin.sym} 1120 420 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 560 0 0 {name=l39 sig_type=std_logic lab=d}
C {lab_pin.sym} 1120 680 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 680 0 0 {name=l42 sig_type=std_logic lab=g}
C {lab_pin.sym} 1360 680 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 680 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 630 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 300 0 0 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 420 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 420 0 0 {name=l50 sig_type=std_logic lab=phi1a}
C {lab_pin.sym} 1480 540 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 540 0 0 {name=l53 sig_type=std_logic lab=phi1ab}
C {lab_pin.sym} 1420 590 0 0 {name=l54 sig_type=std_logic lab=g}
C {lab_pin.sym} 1640 180 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 180 0 0 {name=l57 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1880 180 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 180 0 0 {name=l60 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 2120 180 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 180 0 0 {name=l63 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2360 180 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 180 0 0 {name=l66 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1900 480 0 0 {name=l67 sig_type=std_logic lab=g}
C {lab_pin.sym} 2580 200 0 0 {name=l70 sig_type=std_logic lab=m}
C {lab_pin.sym} 2780 60 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 360 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 430 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 60 0 0 {name=MMT
l=L_MMT
w=W_MMT
ng=1
m=M_MMT
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 360 0 0 {name=MMC
l=L_MMC
w=W_MMC
ng=1
m=M_MMC
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 30 0 1 {name=l82 sig_type=std_logic lab=mt}
C {lab_pin.sym} 3220 30 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 60 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3160 60 0 0 {name=l85 sig_type=std_logic lab=phimb}
C {lab_pin.sym} 3220 90 0 1 {name=l86 sig_type=std_logic lab=mt}
C {lab_pin.sym} 3220 330 0 1 {name=l87 sig_type=std_logic lab=m}
C {lab_pin.sym} 3160 360 0 0 {name=l88 sig_type=std_logic lab=phimb}
C {lab_pin.sym} 3280 360 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 390 0 1 {name=l90 sig_type=std_logic lab=vss}
N 3220 60 3280 60 {}
N 3180 60 3160 60 {}
N 3220 360 3280 360 {}
N 3180 360 3160 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 560 0 0 {name=MB1C
l=L_MB1C
w=W_MB1C
ng=1
m=M_MB1C
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 560 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 560 0 0 {name=l92 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 260 620 0 1 {name=l95 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 650 0 1 {name=l100 sig_type=std_logic lab=n0}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 560 0 0 {name=MB0C
l=L_MB0C
w=W_MB0C
ng=1
m=M_MB0C
model=sg13_lv_nmos
spiceprefix=X
}
N -520 560 -540 560 {}
N -480 560 -420 560 {}
C {lab_pin.sym} -480 530 0 1 {name=l101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -540 560 0 0 {name=l102 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -480 590 0 1 {name=l103 sig_type=std_logic lab=n0}
C {lab_pin.sym} -420 560 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 60 0 0 {name=MPN
l=L_MPN
w=W_MPN
ng=1
m=M_MPN
model=sg13_lv_pmos
spiceprefix=X
}
N -520 60 -540 60 {}
N -480 60 -420 60 {}
C {lab_pin.sym} -480 90 0 1 {name=l105 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -540 60 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -480 30 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 60 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 680 0 0 {name=MBN
l=L_MBN
w=W_MBN
ng=1
m=M_MBN
model=sg13_lv_nmos
spiceprefix=X
}
N -520 680 -540 680 {}
N -480 680 -420 680 {}
C {lab_pin.sym} -480 650 0 1 {name=l109 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -540 680 0 0 {name=l110 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -480 710 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 680 0 1 {name=l112 sig_type=std_logic lab=vss}
