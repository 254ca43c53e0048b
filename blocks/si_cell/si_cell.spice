* GENERATED -- do not edit. Netlist of the sized schematic that
*   hoard-bias size si-cell --range 10u --clock 1M --settle 0.1%
* writes (OUT/si_cell.sch, from the template blocks/si_cell/template/si_cell.sch), made by
*   xschem -n -s -q -x --rcfile $PDK_ROOT/$PDK/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
* with xschem's sch_path comment line dropped (design review DR7). `make netlist` copies the
* schematic and this netlist of the specification's target from build/size/ to blocks/si_cell/.
.subckt si_cell in out phi1 phi1b phi2 ibias vdd vss phi2b phimb phi1a phi1ab
*.PININFO in:I out:O phi1:I phi1b:I phi2:I ibias:I vdd:B vss:B phi2b:I phimb:I phi1a:I phi1ab:I
XMB0 n0 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMB1 n1 ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMB2 vbpc ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMPB vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1
XMPC vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=1.5u ng=1 m=1
XMP1 nj vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=4
XMP2 x vbpc nj vdd sg13_lv_pmos w=8u l=1u ng=1 m=4
XM1 d g vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2
XMD vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2
XM2 x ncg d vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
XMA ncg d vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMAL ncg vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XS1 x phi1a g vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XS1D g phi1ab g vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSINN in phi1 x vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSINP in phi1b x vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XSOUTN x phi2 out vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSOUTP x phi2b out vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCH g vss cap_cmim w=24u l=24u m=1
XMM1 m g vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMML m m mt vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XCM g m cap_cmim w=8u l=8u m=1
XMMT mt phimb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMMC m phimb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMB1C vbp vcn n1 vss sg13_lv_nmos w=8u l=1u ng=1 m=1
XMB0C ibias vcn n0 vss sg13_lv_nmos w=8u l=1u ng=1 m=1
XMPN vcn vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1 m=1
XMBN vcn vcn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
.ends
