* si_cell operating point, body shared by op_typ.sp, op_slow.sp and op_fast.sp (which pick the kit corner).
* Three copies of the cell at 1.2 V, each with its own supply and 5 uA into ibias:
*   xa  sampling (phi1 state: phi1 = phi1a = 1.2, phi1b = phi1ab = 0, phi2 = 0, phi2b = 1.2, phimb = 1.2 so A2 is
*       off), i_in into in, out at 0.5 V;
*   xh  holding (phi2 state; phi1a = 0, phi1ab = 1.2), its G forced by eh to xa's V(G), i.e. the value xa sampled (injection left out);
*       its out drives xn's in, as in the benches' chain; i(eh) is then the DC leakage current of the held G;
*   xn  the next cell, sampling what xh gives out: its M1 carries J - i_in, and xh's X sits at xn's V(G);
*   xm  as xa but with the Miller amplifier A2 on (phimb = 0), for A2's current and gain.
* Loops -40, 27, 85 C and i_in = -10, 0, +10 uA (M1 at J + i_in = 10, 20, 30 uA), one op per point.
* Prints lines per point: "pt|cap|ph2|bias|a2 <corner> <temp> <iin_ua>" then name=value pairs.
.include si_cell.spice
.param iin=0
vp1 p1 0 1.2
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 1.2
vpoff poff 0 0
vpon pon 0 1.2
* sampling cell
vdda vdda 0 1.2
iba vdda iba 5u
iin 0 ina 0
voa oa 0 0.5
xa ina oa p1 p1b p2 iba vdda 0 p2b pon p1 p1b si_cell
* held cell: phases swapped, G forced to xa's sampled V(G)
vddh vddh 0 1.2
ibh vddh ibh 5u
vinh inh 0 0.5
xh inh oh p2 p2b p1 ibh vddh 0 p1b pon p2 p2b si_cell
eh xh.g 0 xa.g 0 1
* next cell sampling xh's output
vddn vddn 0 1.2
ibn vddn ibn 5u
von on 0 0.5
xn oh on p1 p1b p2 ibn vddn 0 p2b pon p1 p1b si_cell
* sampling cell with the Miller amplifier on
vddm vddm 0 1.2
ibm vddm ibm 5u
iinm 0 inm 0
vom om 0 0.5
xm inm om p1 p1b p2 ibm vddm 0 p2b poff p1 p1b si_cell
.control
set num_threads=1
set noaskquit
foreach t -40 27 85
  option temp=$t
  foreach i -10u 0 10u
    alter iin dc = $i
    alter iinm dc = $i
    op
    let iin_ua = $i * 1e6
    * sampling cell xa
    let ia_m1_ua = @n.xa.xm1.nsg13_lv_nmos[ids] * 1e6
    let j_ua = ia_m1_ua - iin_ua
    let vg = v(xa.g)
    let vd = v(xa.d)
    let vx = v(xa.x)
    let vncg = v(xa.ncg)
    let vnj = v(xa.nj)
    let vdsat_m1 = @n.xa.xm1.nsg13_lv_nmos[vdss]
    let vth_m1 = @n.xa.xm1.nsg13_lv_nmos[vth]
    let vds_m2 = vx - vd
    let vdsat_m2 = @n.xa.xm2.nsg13_lv_nmos[vdss]
    let vdsat_ma = @n.xa.xma.nsg13_lv_nmos[vdss]
    let vsd_mal = 1.2 - vncg
    let vdsat_mal = @n.xa.xmal.nsg13_lv_pmos[vdss]
    let ia_mal_ua = @n.xa.xmal.nsg13_lv_pmos[ids] * 1e6
    let vsd_p1 = 1.2 - vnj
    let vdsat_p1 = @n.xa.xmp1.nsg13_lv_pmos[vdss]
    let vsd_p2 = vnj - vx
    let vdsat_p2 = @n.xa.xmp2.nsg13_lv_pmos[vdss]
    let vdd_vx = 1.2 - vx
    let gm_m1_us = @n.xa.xm1.nsg13_lv_nmos[gm] * 1e6
    let gds_m1_us = @n.xa.xm1.nsg13_lv_nmos[gds] * 1e6
    let gmid_m1 = gm_m1_us / ia_m1_ua
    let cgg_m1_ff = @n.xa.xm1.nsg13_lv_nmos[cgg] * 1e15
    let cgg_mm1_ff = @n.xa.xmm1.nsg13_lv_nmos[cgg] * 1e15
    let ron_s1_k = 1e-3 / @n.xa.xs1.nsg13_lv_nmos[gds]
    let vth_s1 = @n.xa.xs1.nsg13_lv_nmos[vth]
    let idd_a_ua = -i(vdda) * 1e6
    * capacitance on G (hold state, xh): PSP's cgg is intrinsic, so the overlaps cgsol and cgdol are added
    let c_h_ff = @c.xh.xch.c1[capacitance] * 1e15
    let c_m_ff = @c.xh.xcm.c1[capacitance] * 1e15
    let cg_m1_ff = (@n.xh.xm1.nsg13_lv_nmos[cgg] + @n.xh.xm1.nsg13_lv_nmos[cgsol] + @n.xh.xm1.nsg13_lv_nmos[cgdol]) * 1e15
    let cg_mm1_ff = (@n.xh.xmm1.nsg13_lv_nmos[cgg] + @n.xh.xmm1.nsg13_lv_nmos[cgsol] + @n.xh.xmm1.nsg13_lv_nmos[cgdol]) * 1e15
    let c_s1_ff = (@n.xh.xs1.nsg13_lv_nmos[css] + @n.xh.xs1.nsg13_lv_nmos[cjs] + @n.xh.xs1.nsg13_lv_nmos[cgsol]) * 1e15
    let c_s1d_ff = (@n.xh.xs1d.nsg13_lv_nmos[cdd] + @n.xh.xs1d.nsg13_lv_nmos[css] + @n.xh.xs1d.nsg13_lv_nmos[cds] + @n.xh.xs1d.nsg13_lv_nmos[csd] + @n.xh.xs1d.nsg13_lv_nmos[cjs] + @n.xh.xs1d.nsg13_lv_nmos[cjd] + @n.xh.xs1d.nsg13_lv_nmos[cgsol] + @n.xh.xs1d.nsg13_lv_nmos[cgdol]) * 1e15
    let c_g_ff = c_h_ff + c_m_ff + cg_m1_ff + cg_mm1_ff + c_s1_ff + c_s1d_ff
    * capacitance on X while sampling (xa): drains of M2, MP2, S1, S_out, and both sides of S_in (in = X through it)
    let c_x_ff = (@n.xa.xm2.nsg13_lv_nmos[cdd] + @n.xa.xm2.nsg13_lv_nmos[cjd] + @n.xa.xm2.nsg13_lv_nmos[cgdol] + @n.xa.xmp2.nsg13_lv_pmos[cdd] + @n.xa.xmp2.nsg13_lv_pmos[cjd] + @n.xa.xmp2.nsg13_lv_pmos[cgdol] + @n.xa.xs1.nsg13_lv_nmos[cdd] + @n.xa.xs1.nsg13_lv_nmos[cjd] + @n.xa.xs1.nsg13_lv_nmos[cgdol] + @n.xa.xsoutn.nsg13_lv_nmos[cdd] + @n.xa.xsoutn.nsg13_lv_nmos[cjd] + @n.xa.xsoutn.nsg13_lv_nmos[cgdol] + @n.xa.xsoutp.nsg13_lv_pmos[cdd] + @n.xa.xsoutp.nsg13_lv_pmos[cjd] + @n.xa.xsoutp.nsg13_lv_pmos[cgdol] + @n.xa.xsinn.nsg13_lv_nmos[cdd] + @n.xa.xsinn.nsg13_lv_nmos[css] + @n.xa.xsinn.nsg13_lv_nmos[cjd] + @n.xa.xsinn.nsg13_lv_nmos[cjs] + @n.xa.xsinn.nsg13_lv_nmos[cgdol] + @n.xa.xsinn.nsg13_lv_nmos[cgsol] + @n.xa.xsinp.nsg13_lv_pmos[cdd] + @n.xa.xsinp.nsg13_lv_pmos[css] + @n.xa.xsinp.nsg13_lv_pmos[cjd] + @n.xa.xsinp.nsg13_lv_pmos[cjs] + @n.xa.xsinp.nsg13_lv_pmos[cgdol] + @n.xa.xsinp.nsg13_lv_pmos[cgsol]) * 1e15
    * S1 while on (xa): threshold and overdrive for its channel charge, overlap per side
    let vgt_s1 = @n.xa.xs1.nsg13_lv_nmos[vgt]
    let cov_s1_ff = @n.xh.xs1.nsg13_lv_nmos[cgsol] * 1e15
    let cgg_s1_ff = @n.xa.xs1.nsg13_lv_nmos[cgg] * 1e15
    * held cell xh and next cell xn
    let vxh = v(xh.x)
    let vdh = v(xh.d)
    let vds_m2h = vxh - vdh
    let vdsat_m2h = @n.xh.xm2.nsg13_lv_nmos[vdss]
    let vdd_vxh = 1.2 - vxh
    let vncgh = v(xh.ncg)
    let vsd_malh = 1.2 - vncgh
    let vdsat_malh = @n.xh.xmal.nsg13_lv_pmos[vdss]
    let vdsat_m1h = @n.xh.xm1.nsg13_lv_nmos[vdss]
    let di_hold_na = (@n.xh.xm1.nsg13_lv_nmos[ids] - @n.xa.xm1.nsg13_lv_nmos[ids]) * 1e9
    let gm_m1h_us = @n.xh.xm1.nsg13_lv_nmos[gm] * 1e6
    let vgn = v(xn.g)
    let in_m1_ua = @n.xn.xm1.nsg13_lv_nmos[ids] * 1e6
    let ileak_g_pa = -i(eh) * 1e12
    let ig_m1_pa = @n.xh.xm1.nsg13_lv_nmos[ige] * 1e12
    let ig_mm1_pa = @n.xh.xmm1.nsg13_lv_nmos[ige] * 1e12
    let ig_s1d_pa = @n.xh.xs1d.nsg13_lv_nmos[ige] * 1e12
    * Miller amplifier on (xm)
    let vm = v(xm.m)
    let i_a2_ua = @n.xm.xmm1.nsg13_lv_nmos[ids] * 1e6
    let gm_mm1_us = @n.xm.xmm1.nsg13_lv_nmos[gm] * 1e6
    let gds_mm1_us = @n.xm.xmm1.nsg13_lv_nmos[gds] * 1e6
    let gm_mml_us = @n.xm.xmml.nsg13_lv_pmos[gm] * 1e6
    let gds_mml_us = @n.xm.xmml.nsg13_lv_pmos[gds] * 1e6
    let a2_gain = gm_mm1_us / (gm_mml_us + gds_mml_us + gds_mm1_us)
    let idd_m_ua = -i(vddm) * 1e6
    echo "pt $corner $t $&iin_ua i_m1_ua=$&ia_m1_ua j_ua=$&j_ua vg=$&vg vd=$&vd vx=$&vx vncg=$&vncg vnj=$&vnj vth_m1=$&vth_m1 vdsat_m1=$&vdsat_m1 vds_m2=$&vds_m2 vdsat_m2=$&vdsat_m2 vdsat_ma=$&vdsat_ma vsd_mal=$&vsd_mal vdsat_mal=$&vdsat_mal i_mal_ua=$&ia_mal_ua vsd_p1=$&vsd_p1 vdsat_p1=$&vdsat_p1 vsd_p2=$&vsd_p2 vdsat_p2=$&vdsat_p2 vdd_vx=$&vdd_vx gm_m1_us=$&gm_m1_us gds_m1_us=$&gds_m1_us gmid_m1=$&gmid_m1 cgg_m1_ff=$&cgg_m1_ff cgg_mm1_ff=$&cgg_mm1_ff ron_s1_k=$&ron_s1_k vth_s1=$&vth_s1 vgt_s1=$&vgt_s1 cov_s1_ff=$&cov_s1_ff cgg_s1_ff=$&cgg_s1_ff idd_ua=$&idd_a_ua"
    echo "cap $corner $t $&iin_ua c_h_ff=$&c_h_ff c_m_ff=$&c_m_ff cg_m1_ff=$&cg_m1_ff cg_mm1_ff=$&cg_mm1_ff c_s1_ff=$&c_s1_ff c_s1d_ff=$&c_s1d_ff c_g_ff=$&c_g_ff c_x_ff=$&c_x_ff"
    echo "ph2 $corner $t $&iin_ua vx_hold=$&vxh vd_hold=$&vdh vds_m2_hold=$&vds_m2h vdsat_m2_hold=$&vdsat_m2h vdd_vx_hold=$&vdd_vxh vncg_hold=$&vncgh vsd_mal_hold=$&vsd_malh vdsat_mal_hold=$&vdsat_malh vdsat_m1_hold=$&vdsat_m1h gm_m1_hold_us=$&gm_m1h_us di_hold_na=$&di_hold_na vg_next=$&vgn i_m1_next_ua=$&in_m1_ua ileak_g_pa=$&ileak_g_pa ig_m1_pa=$&ig_m1_pa ig_mm1_pa=$&ig_mm1_pa ig_s1d_pa=$&ig_s1d_pa"
    * bias: the NMOS mirror, its vbp leg cascoded (xa), each device's V_DS less its V_dsat (PSP's vdss)
    let vcn = v(xa.vcn)
    let vn1 = v(xa.n1)
    let m_mb0 = @n.xa.xmb0.nsg13_lv_nmos[vds] - @n.xa.xmb0.nsg13_lv_nmos[vdss]
    let m_mb1 = @n.xa.xmb1.nsg13_lv_nmos[vds] - @n.xa.xmb1.nsg13_lv_nmos[vdss]
    let m_mb1c = @n.xa.xmb1c.nsg13_lv_nmos[vds] - @n.xa.xmb1c.nsg13_lv_nmos[vdss]
    let m_mb2 = @n.xa.xmb2.nsg13_lv_nmos[vds] - @n.xa.xmb2.nsg13_lv_nmos[vdss]
    echo "bias $corner $t $&iin_ua vcn=$&vcn n1=$&vn1 margin_mb0=$&m_mb0 margin_mb1=$&m_mb1 margin_mb1c=$&m_mb1c margin_mb2=$&m_mb2"
    echo "a2 $corner $t $&iin_ua vm=$&vm i_a2_ua=$&i_a2_ua gm_mm1_us=$&gm_mm1_us gds_mm1_us=$&gds_mm1_us gm_mml_us=$&gm_mml_us gds_mml_us=$&gds_mml_us a2_gain=$&a2_gain idd_a2on_ua=$&idd_m_ua"
  end
end
.endc
