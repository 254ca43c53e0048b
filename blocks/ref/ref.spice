* GENERATED -- do not edit. Netlist of the schematic blocks/ref/ref.sch, made by
*   python3 -m hoard_bias.xschem blocks/ref/ref.sch ref
* which runs xschem -n -s -q -x --rcfile $PDK_ROOT/$PDK/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
* and drops xschem's sch_path comment line (design review DR7).
.subckt ref iref iref2 iref4 trim0 trim1 trim2 trim3 trim4 vdd vss
*.PININFO iref:O iref2:O iref4:O trim0:I trim1:I trim2:I trim3:I trim4:I vdd:B vss:B
XP1 pa vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=95
XP1C a vcp pa vdd sg13_lv_pmos w=1u l=2u ng=1 m=95
XP2 pb vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=95
XP2C b vcp pb vdd sg13_lv_pmos w=1u l=2u ng=1 m=95
XQ1_1 a a vss vss vss npn13G2_5t Nx=1
XQ1_2 a a vss vss vss npn13G2_5t Nx=1
XQ1_3 a a vss vss vss npn13G2_5t Nx=1
XQ1_4 a a vss vss vss npn13G2_5t Nx=1
XQ1_5 a a vss vss vss npn13G2_5t Nx=1
XQ1_6 a a vss vss vss npn13G2_5t Nx=1
XQ1_7 a a vss vss vss npn13G2_5t Nx=1
XQ1_8 a a vss vss vss npn13G2_5t Nx=1
XQN_1 c c vss vss vss npn13G2_5t Nx=1
XQN_2 c c vss vss vss npn13G2_5t Nx=1
XQN_3 c c vss vss vss npn13G2_5t Nx=1
XQN_4 c c vss vss vss npn13G2_5t Nx=1
XQN_5 c c vss vss vss npn13G2_5t Nx=1
XQN_6 c c vss vss vss npn13G2_5t Nx=1
XQN_7 c c vss vss vss npn13G2_5t Nx=1
XQN_8 c c vss vss vss npn13G2_5t Nx=1
XQN_9 c c vss vss vss npn13G2_5t Nx=1
XQN_10 c c vss vss vss npn13G2_5t Nx=1
XQN_11 c c vss vss vss npn13G2_5t Nx=1
XQN_12 c c vss vss vss npn13G2_5t Nx=1
XQN_13 c c vss vss vss npn13G2_5t Nx=1
XQN_14 c c vss vss vss npn13G2_5t Nx=1
XQN_15 c c vss vss vss npn13G2_5t Nx=1
XQN_16 c c vss vss vss npn13G2_5t Nx=1
XQN_17 c c vss vss vss npn13G2_5t Nx=1
XQN_18 c c vss vss vss npn13G2_5t Nx=1
XQN_19 c c vss vss vss npn13G2_5t Nx=1
XQN_20 c c vss vss vss npn13G2_5t Nx=1
XQN_21 c c vss vss vss npn13G2_5t Nx=1
XQN_22 c c vss vss vss npn13G2_5t Nx=1
XQN_23 c c vss vss vss npn13G2_5t Nx=1
XQN_24 c c vss vss vss npn13G2_5t Nx=1
XQN_25 c c vss vss vss npn13G2_5t Nx=1
XQN_26 c c vss vss vss npn13G2_5t Nx=1
XQN_27 c c vss vss vss npn13G2_5t Nx=1
XQN_28 c c vss vss vss npn13G2_5t Nx=1
XQN_29 c c vss vss vss npn13G2_5t Nx=1
XQN_30 c c vss vss vss npn13G2_5t Nx=1
XQN_31 c c vss vss vss npn13G2_5t Nx=1
XQN_32 c c vss vss vss npn13G2_5t Nx=1
XQN_33 c c vss vss vss npn13G2_5t Nx=1
XQN_34 c c vss vss vss npn13G2_5t Nx=1
XQN_35 c c vss vss vss npn13G2_5t Nx=1
XQN_36 c c vss vss vss npn13G2_5t Nx=1
XQN_37 c c vss vss vss npn13G2_5t Nx=1
XQN_38 c c vss vss vss npn13G2_5t Nx=1
XQN_39 c c vss vss vss npn13G2_5t Nx=1
XQN_40 c c vss vss vss npn13G2_5t Nx=1
XQN_41 c c vss vss vss npn13G2_5t Nx=1
XQN_42 c c vss vss vss npn13G2_5t Nx=1
XQN_43 c c vss vss vss npn13G2_5t Nx=1
XQN_44 c c vss vss vss npn13G2_5t Nx=1
XQN_45 c c vss vss vss npn13G2_5t Nx=1
XQN_46 c c vss vss vss npn13G2_5t Nx=1
XQN_47 c c vss vss vss npn13G2_5t Nx=1
XQN_48 c c vss vss vss npn13G2_5t Nx=1
XQN_49 c c vss vss vss npn13G2_5t Nx=1
XQN_50 c c vss vss vss npn13G2_5t Nx=1
XQN_51 c c vss vss vss npn13G2_5t Nx=1
XQN_52 c c vss vss vss npn13G2_5t Nx=1
XQN_53 c c vss vss vss npn13G2_5t Nx=1
XQN_54 c c vss vss vss npn13G2_5t Nx=1
XQN_55 c c vss vss vss npn13G2_5t Nx=1
XQN_56 c c vss vss vss npn13G2_5t Nx=1
XQN_57 c c vss vss vss npn13G2_5t Nx=1
XQN_58 c c vss vss vss npn13G2_5t Nx=1
XQN_59 c c vss vss vss npn13G2_5t Nx=1
XQN_60 c c vss vss vss npn13G2_5t Nx=1
XQN_61 c c vss vss vss npn13G2_5t Nx=1
XQN_62 c c vss vss vss npn13G2_5t Nx=1
XQN_63 c c vss vss vss npn13G2_5t Nx=1
XQN_64 c c vss vss vss npn13G2_5t Nx=1
XR1_1 b r1n1 vss rppd w=0.5u l=12.65u m=1 b=0
XR1_2 r1n1 r1n2 vss rppd w=0.5u l=12.65u m=1 b=0
XR1_3 r1n2 r1n3 vss rppd w=0.5u l=12.65u m=1 b=0
XR1_4 r1n3 c vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_1 a r2an1 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_2 r2an1 r2an2 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_3 r2an2 r2an3 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_4 r2an3 r2an4 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_5 r2an4 r2an5 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_6 r2an5 r2an6 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_7 r2an6 r2an7 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_8 r2an7 r2an8 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_9 r2an8 r2an9 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_10 r2an9 r2an10 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_11 r2an10 r2an11 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_12 r2an11 r2an12 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_13 r2an12 r2an13 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_14 r2an13 r2an14 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_15 r2an14 r2an15 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_16 r2an15 r2an16 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_17 r2an16 r2an17 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_18 r2an17 r2an18 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_19 r2an18 r2an19 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_20 r2an19 r2an20 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_21 r2an20 r2an21 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_22 r2an21 r2an22 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_23 r2an22 r2an23 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_24 r2an23 r2an24 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_25 r2an24 r2an25 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_26 r2an25 r2an26 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_27 r2an26 r2an27 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_28 r2an27 r2an28 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_29 r2an28 r2an29 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_30 r2an29 r2an30 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_31 r2an30 r2an31 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_32 r2an31 r2an32 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_33 r2an32 r2an33 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_34 r2an33 r2an34 vss rppd w=0.5u l=12.65u m=1 b=0
XR2a_35 r2an34 vss vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_1 b r2bn1 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_2 r2bn1 r2bn2 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_3 r2bn2 r2bn3 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_4 r2bn3 r2bn4 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_5 r2bn4 r2bn5 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_6 r2bn5 r2bn6 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_7 r2bn6 r2bn7 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_8 r2bn7 r2bn8 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_9 r2bn8 r2bn9 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_10 r2bn9 r2bn10 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_11 r2bn10 r2bn11 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_12 r2bn11 r2bn12 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_13 r2bn12 r2bn13 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_14 r2bn13 r2bn14 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_15 r2bn14 r2bn15 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_16 r2bn15 r2bn16 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_17 r2bn16 r2bn17 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_18 r2bn17 r2bn18 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_19 r2bn18 r2bn19 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_20 r2bn19 r2bn20 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_21 r2bn20 r2bn21 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_22 r2bn21 r2bn22 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_23 r2bn22 r2bn23 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_24 r2bn23 r2bn24 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_25 r2bn24 r2bn25 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_26 r2bn25 r2bn26 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_27 r2bn26 r2bn27 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_28 r2bn27 r2bn28 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_29 r2bn28 r2bn29 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_30 r2bn29 r2bn30 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_31 r2bn30 r2bn31 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_32 r2bn31 r2bn32 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_33 r2bn32 r2bn33 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_34 r2bn33 r2bn34 vss rppd w=0.5u l=12.65u m=1 b=0
XR2b_35 r2bn34 vss vss rppd w=0.5u l=12.65u m=1 b=0
XNI1 o1 b ot vss sg13_lv_nmos w=20u l=10u ng=1 m=1
XNI2 vgp a ot vss sg13_lv_nmos w=20u l=10u ng=1 m=1
XPL1 o1 o1 vdd vdd sg13_lv_pmos w=8u l=8u ng=1 m=1
XPL2 vgp o1 vdd vdd sg13_lv_pmos w=8u l=8u ng=1 m=1
XNT ot vbn nt vss sg13_lv_nmos w=1u l=4u ng=1 m=2
XNTL nt vdd vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=1
XPB vbn vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=10
XNB vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XNCB vcp vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XPCB vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XNCB2 vcp2 vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XPCB2 vcp2 vcp2 vdd vdd sg13_lv_pmos w=0.5u l=6u ng=1 m=1
XPCN pcn vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=10
XPCNC vcn vcp pcn vdd sg13_lv_pmos w=1u l=2u ng=1 m=10
XNCN vcn vcn vss vss sg13_lv_nmos w=0.5u l=14u ng=1 m=1
XQS_1 nsb c vss vss vss npn13G2_5t Nx=1
XQS_2 nsb c vss vss vss npn13G2_5t Nx=1
XQS_3 nsb c vss vss vss npn13G2_5t Nx=1
XQS_4 nsb c vss vss vss npn13G2_5t Nx=1
XPSD nsb nsb vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
XPSM nsu nsb vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=8
XNPD1 nsu vdd npd1 vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XNPD2 npd1 vdd npd2 vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XNPD3 npd2 vdd npd3 vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XNPD4 npd3 vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XPSU vss nsu vgp vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XPF pf vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=82
XPFC s vcp pf vdd sg13_lv_pmos w=1u l=2u ng=1 m=82
XPT0 p0 vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
XPT0C t0 vcp p0 vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XPT1 p1 vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=2
XPT1C t1 vcp p1 vdd sg13_lv_pmos w=1u l=2u ng=1 m=2
XPT2 p2 vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=4
XPT2C t2 vcp p2 vdd sg13_lv_pmos w=1u l=2u ng=1 m=4
XPT3 p3 vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=8
XPT3C t3 vcp p3 vdd sg13_lv_pmos w=1u l=2u ng=1 m=8
XPT4 p4 vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=16
XPT4C t4 vcp p4 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16
XSS0 t0 trim0 s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSD0 t0 trim0b dmp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSS1 t1 trim1 s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSD1 t1 trim1b dmp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSS2 t2 trim2 s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSD2 t2 trim2b dmp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSS3 t3 trim3 s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSD3 t3 trim3b dmp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSS4 t4 trim4 s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSD4 t4 trim4b dmp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XIP0 trim0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XIN0 trim0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP1 trim1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XIN1 trim1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP2 trim2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XIN2 trim2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP3 trim3b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XIN3 trim3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP4 trim4b trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XIN4 trim4b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDP1 dd1 s dt vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XDP2 dmp dmp dt vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XDL1 dd1 dd1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XDL2 dmp dd1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XDT dt vgp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=40
XCD dmp vss cap_cmim w=15u l=15u m=1
XNS ns s vss vss sg13_lv_nmos w=4u l=32u ng=1 m=4
XNSC s vcn ns vss sg13_lv_nmos w=8u l=2u ng=1 m=4
XNF nf s vss vss sg13_lv_nmos w=4u l=32u ng=1 m=4
XNFC o vcn nf vss sg13_lv_nmos w=8u l=2u ng=1 m=4
XPO po o vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=4
XPOC o vcp2 po vdd sg13_lv_pmos w=10u l=2u ng=1 m=4
XPR1 pr1 o vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=8
XPR1C iref vcp2 pr1 vdd sg13_lv_pmos w=10u l=2u ng=1 m=8
XPR2 pr2 o vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=4
XPR2C iref2 vcp2 pr2 vdd sg13_lv_pmos w=10u l=2u ng=1 m=4
XPR4 pr4 o vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=2
XPR4C iref4 vcp2 pr4 vdd sg13_lv_pmos w=10u l=2u ng=1 m=2
.ends
