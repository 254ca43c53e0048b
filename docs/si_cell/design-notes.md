# si_cell: design notes (hand calculations)

Second-generation switched-current memory cell, IHP SG13G2 lv devices, VDD = 1.2 V, 1 MHz
(phi1 samples 0-480 ns, phi2 holds 500-980 ns; S1 opens at 475 ns, on the advanced phase phi1a). The
hand equations are set beside ngspice operating points of the cell itself; every number says whether it
is **hand** or which **run** it comes from.

Sections 1-8 were worked out on the cell as it stood before the repairs of section 9 (netlist md5
7883a2b4b63c2a39443f9e93f409b87f: S1 and S1d on phi1/phi1b, the Miller plate clamped to vdd in hold,
an uncascoded bias mirror), and their tables are from runs of that cell; section 9 gives what the
repairs changed, from runs of the cell as it is now, and says which of the earlier figures moved.

Sources: the paper 'Switched currents algorithmic AD converter' §2 (second-generation cell with a
regulated cascode, a dummy switch and a Miller amplifier); the monograph 'Design aspects of
current-mode CMOS analog-to-digital converters' §4.5.2 (one transconductor as memory:
i_out(n+1/2) = -i_in(n), H(z) = -z^(-1/2), eq. 4.33-4.36, and the hold condition of eq. 4.37,
T_S much shorter than the discharge time constant C_in/G_in of the gate); 'hoard-bias: architecture'
§2.1; 'Design review of the plan', DR1-DR3.

## 0. Sizes used

The cell as it is now (blocks/si_cell/si_cell.spice, made by `hoard-bias size si-cell`, section 10); the rows
marked * changed in section 9's repairs, the row marked ** in section 10 (the tool's sizing: every other size
is the same as the hand design's).
Sections 1-8 used the netlist of md5 7883a2b4b63c2a39443f9e93f409b87f (its first runs a copy that
differed only in its header comment and gave the same figures). W/L in um; m = multiplier.

| device | role | W/L (m) |
|---|---|---|
| XMB0, XMB1, XMB2 * | NMOS bias input (ibias, 5 uA) and its two mirror legs (were 2/2, XMB0 a plain diode) | 1/4 |
| XMB0C, XMB1C * | wide-swing cascodes of the input and the vbp leg, gates on vcn (new) | 8/1 |
| XMPN, XMBN * | the cascodes' gate bias vcn: PMOS leg (gate vbp, 3.75 uA) into an NMOS diode (new) | 6/2, 0.5/4 |
| XMPB / XMPC | PMOS diodes making vbp / vbpc | 8/2 / 1/1.5 |
| XMP1, XMP2 | J: cascoded PMOS source, gates vbp, vbpc | 8/2 (m=4), 8/1 (m=4) |
| XM1 (+ dummy XMD) | memory M1 | 2/1 (m=2), i.e. 4/1 |
| XM2 | cascode M2 | 8/0.5 |
| XMA, XMAL | A1: common source (gate D) and PMOS load (gate vbp) | 2/1, 1/2 |
| XS1, XS1D * | S1 (phi1a, was phi1) and its dummy (phi1ab, was phi1b; D = S = G) | 1/0.13, 0.5/0.13 |
| XSINN/XSINP, XSOUTN/XSOUTP | S_in (phi1), S_out (phi2) transmission gates | 2/0.13 N, 4/0.13 P |
| XCH ** | hold capacitance C_H, cap_cmim on G (26 x 26 in sections 1-9) | 24 x 24 |
| XMM1, XMML | A2: copy of M1 (source now on vss), PMOS diode load | 1/1, 0.5/2 |
| XMMT, XMMC * | A2's enable, both on phimb (active low): PMOS switch feeding the load from vdd (new), NMOS clamp of m to vss in hold (was a PMOS clamp to vdd on phim; XMMS, the old tail switch on phim, is gone) | 1/0.13, 0.5/0.13 |
| XCM | Miller capacitance C_M, cap_cmim G to m | 8 x 8 |

## Runs

The runs below (sections 1-8) are of the earlier cell; `make -C docs/si_cell/op` and `make -C docs/si_cell/op
offsets` now run the cell as it is (section 9). Since the one deck head (hoard_bias/deckhead.py) both write each
deck as that head (the corner's MOS, HBT, RES and CAP sections, reltol = 1e-5, vdd) followed by op_CORNER.sp or
the offset bench; the runs quoted below were made before, with the MOS and CAP sections only and, for the
offsets, ngspice's default reltol (1e-3). Run again on the netlist at 9793c18 with the head, the operating
points moved by at most 0.26 % and the offsets by 0.2 to 3.4 nA (the most at fast, 85 C: -30.2 to -26.8 nA).

- **op**: `make -C docs/si_cell/op` (decks: the deck head, then docs/si_cell/op/op_{typ,slow,fast}.sp; body
  docs/si_cell/op/cell_op.inc; one ngspice-45 process per corner, one thread, run folders
  build/si_cell_op/{typ,slow,fast} with the kit's .spiceinit), 2026-12-22. Corners: typ = mos_tt +
  cap_typ, slow = mos_ss + cap_wcs, fast = mos_ff + cap_bcs; `option temp` = -40, 27, 85 C; i_in =
  -10, 0, +10 uA, so M1 carries J + i_in = 10, 20, 30 uA (J = 20 uA nominal). Four copies of the cell:
  xa sampling (phi1 = 1.2, phi1b = 0, phi2 = 0, phi2b = 1.2, phim = 0, 5 uA into ibias, i_in into in);
  xh holding (phases swapped), its G forced to xa's V(G) by an ideal VCVS (injection left out), its
  out into xn's in; xn the next cell, sampling what xh gives (J - i_in); xm as xa with phim = 1.2 (A2 on).
  V_dsat below is PSP's `vdss`; PSP's `cgg` is intrinsic, so overlaps `cgsol` + `cgdol` are added.
- **offset**: `make -C docs/si_cell/op offsets` (build/si_cell_op/offset.txt), 2026-12-22:
  blocks/si_cell/benches/offset.sp at the nine points, on the netlist as it stands and with S1d's gate
  on vss (the fault dummy_open of tests/faults/dummy_open.patch, made on the netlist).
- **prelayout**: `make prelayout` at commit 7d2d3af (docs/si_cell/prelayout.md): every bench on the
  schematic at the nine points, and the three layout faults drawn into the schematic.
- **accuracy**: `sh blocks/si_cell/probes/accuracy.sh` at commit c9b759b (docs/si_cell/accuracy.md).
- **second simulation of the settle figure**: `python3 -m pytest tests/test_settle_second_sim.py`
  (typ/27 C, schematic).
- **sign-off**: `signoff run signoff/si_cell.toml` at commit 7d2d3af (the datasheet of that commit). *Now*:
  at f606ca6 (section 9's tables) and, with the same figures, in the CI run at ca6d582 that
  docs/si_cell/datasheet.md is made from.
- **mc**: `make mc` at commit f4d9232 (the mc report of that commit): the offset bench, extracted netlist,
  300 fixed-seed samples at each of the nine points. sigma was 1.45-3.67 nA and mean +- 3 sigma lay within
  37.6..83.2 nA: the offset is almost all systematic (the layout's coupling to G), as a cell that samples
  and holds with one transistor leaves little of its own mismatch. *Now* (`make mc` at 47fb9cc,
  the tool's design with C_H 24 x 24 um, docs/si_cell/mc.md): sigma 1.16-3.15 nA, mean +- 3 sigma within
  -25.9..+4.5 nA; the hand-sized cell (C_H 26 x 26 um, `make mc` at ca6d582) had sigma 1.02-2.75 nA and
  -22.7..+3.9 nA. In the run at ca6d582 hoard_bias/mc.py's sigma agreed with the one signoff prints for
  the same runs (2.99 and 2.89 nA at fast, 27 and 85 C).

## 1. Operating point at 1.2 V (phi1, sampling)

Hand: the bias leg puts 5 uA into XMB0; XMB1 and XMB2 (1:1) pull 5 uA each through XMPB (8/2) and
XMPC (1/1.5). XMP1 = 4 x XMPB, so J = 4 x 5 uA = 20 uA; XMAL = (1/2)/(8/2) of XMPB, 0.625 uA.
XMPC has 1/6 of XMPB's W/L, so vbpc sits about one V_dsat below vbp and gives XMP1 its V_sd.
In phi1 S1 closes the loop M1-M2-X-G: V(X) = V(G) = V_GS(M1 at J + i_in); A1 holds
V(D) = V_GS(XMA at 0.6-0.8 uA), independent of the input.

Run op: J = 20.3-21.7 uA (XMB1's V_ds = V(vbp) above XMB0's, so about +5 %); XMAL carries 0.74-0.85 uA.

Table 1. V(G) = V(X) and V(D) in phi1 at J + i_in = 10 / 20 / 30 uA (V). Run op
(`make -C docs/si_cell/op`, 2026-12-22).

| corner | T (C) | V(G) = V(X) | V(D) |
|---|---|---|---|
| typ | -40 | 0.396 / 0.443 / 0.478 | 0.293 / 0.293 / 0.292 |
| typ | 27 | 0.374 / 0.432 / 0.474 | 0.248 / 0.247 / 0.247 |
| typ | 85 | 0.355 / 0.424 / 0.478 | 0.206 / 0.205 / 0.204 |
| slow | -40 | 0.438 / 0.488 / 0.524 | 0.336 / 0.336 / 0.335 |
| slow | 27 | 0.417 / 0.476 / 0.520 | 0.291 / 0.290 / 0.289 |
| slow | 85 | 0.397 / 0.467 / 0.520 | 0.248 / 0.247 / 0.246 |
| fast | -40 | 0.355 / 0.400 / 0.434 | 0.253 / 0.253 / 0.252 |
| fast | 27 | 0.333 / 0.389 / 0.432 | 0.209 / 0.208 / 0.207 |
| fast | 85 | 0.316 / 0.387 / 0.446 | 0.167 / 0.166 / 0.165 |

Ranges: V(G) = V(X) = 0.316-0.524 V (the architecture's probe for a 4/1 memory: 0.29-0.52 V);
V(D) = 0.165-0.336 V, falling about 0.7 mV/K with XMA's threshold.

Table 2. Headroom in phi1, margins in mV (V across the device less its V_dsat), at 10 / 20 / 30 uA. Run op.

| corner | T | M1: V(D) - V_dsat | M1: gm/gds | M2: V(X) - V(D) - V_dsat | XMAL: VDD - V(ncg) - V_dsat (min) | VDD - V(X) (min) | XMP1 (min) | XMP2 (min) |
|---|---|---|---|---|---|---|---|---|
| typ | -40 | +163 / +136 / +115 | 26 / 24 / 23 | -4 / +33 / +60 | 324 | 722 | 61 | 376 |
| typ | 27 | +88 / +56 / +30 | 22 / 19 / 16 | -4 / +43 / +76 | 376 | 726 | 63 | 323 |
| typ | 85 | +17 / **-22 / -55** | 15 / 8 / 4 | -2 / +56 / +100 | 430 | 722 | 65 | 271 |
| slow | -40 | +209 / +181 / +159 | 27 / 26 / 25 | -2 / +37 / +64 | 232 | 676 | 60 | 333 |
| slow | 27 | +133 / +100 / +74 | 23 / 22 / 20 | -1 / +47 / +81 | 283 | 680 | 63 | 278 |
| slow | 85 | +61 / +22 / **-10** | 19 / 14 / 9 | +1 / +59 / +101 | 335 | 680 | 66 | 227 |
| fast | -40 | +122 / +95 / +74 | 25 / 23 / 21 | -6 / +30 / +55 | 411 | 766 | 59 | 420 |
| fast | 27 | +47 / +16 / **-10** | 20 / 15 / 9 | -6 / +39 / +73 | 464 | 768 | 61 | 368 |
| fast | 85 | **-25 / -65 / -101** | 8 / 3 / 2 | -3 / +57 / +106 | 519 | 754 | 63 | 306 |

Reading:
- **M1 leaves saturation when hot**: V(D) = V_GS(XMA) falls with temperature while M1's V_dsat
  rises, so at fast/85 C V(D) = 0.165 V against V_dsat = 0.19-0.27 V and gm/gds drops to 2. The
  regulated cascode still holds V(D) the same in both phases, so the cell keeps working with M1 in
  its linear region; the cost is gm (section 2) and a held-current error gds(M1) x dV(D) (phi2 case below).
- **M2 sits at the edge of saturation at 10 uA** (-6 to +1 mV) at every corner.
- The window for V(D) is V_dsat(M1 at 30 uA) < V(D) < V(X at 10 uA) - V_dsat(M2 at 10 uA). At fast/85 C
  it is empty: 0.266 V against 0.316 - 0.151 = 0.165 V. Raising V(D) (a weaker XMA) trades M1's margin
  for M2's; with M1 = 4/1 at 1.2 V no single V(D) meets both at fast/85 C.
- A1's output has room: V(ncg) = 0.41-0.81 V, XMAL keeps >= 232 mV over V_dsat. The PMOS source needs
  VDD - V(X) >= V_dsat(XMP1) + V_dsat(XMP2) = 0.29-0.39 V and has 0.68-0.77 V; the tight device is XMP1,
  with V_sd = 0.22-0.28 V and 59-66 mV over V_dsat at every point (set by vbpc, not by the input).

**phi2 case.** In phi2 the held cell's X is pulled through S_out and the next cell's S_in to the next
cell's V(G) at J - i_in. X is lowest when this cell holds 30 uA and the next samples 10 uA; highest
in the opposite case.

Table 3. phi2, run op (cells xh and xn). dI_hold = held M1 current less the sampled one (DC, no injection).

| corner | T | hold 30 / next 10: V(X) | V(D) | V(X) - V(D) | V_dsat(M2) | V(ncg) | dI_hold (nA) | hold 10 / next 30: V(X) | VDD - V(X) | dI_hold (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | -40 | 0.376 | 0.292 | 0.084 | 0.132 | 0.728 | -3.3 | 0.518 | 0.682 | +1.1 |
| typ | 27 | 0.357 | 0.246 | 0.111 | 0.156 | 0.647 | -5.2 | 0.506 | 0.694 | +1.6 |
| typ | 85 | 0.339 | 0.203 | 0.136 | 0.180 | 0.571 | -20.0 | 0.506 | 0.694 | +3.0 |
| slow | -40 | 0.407 | 0.335 | 0.072 | 0.133 | 0.827 | -4.1 | 0.670 | 0.530 | +1.7 |
| slow | 27 | 0.392 | 0.289 | 0.103 | 0.156 | 0.745 | -4.6 | 0.604 | 0.596 | +2.0 |
| slow | 85 | 0.375 | 0.245 | 0.130 | 0.180 | 0.668 | -10.2 | 0.578 | 0.622 | +2.5 |
| fast | -40 | 0.342 | 0.252 | 0.089 | 0.131 | 0.637 | -3.2 | 0.454 | 0.746 | +1.1 |
| fast | 27 | 0.321 | 0.207 | 0.114 | 0.156 | 0.557 | -8.2 | 0.450 | 0.750 | +1.7 |
| fast | 85 | 0.304 | 0.165 | 0.139 | 0.180 | 0.481 | **-39.9** | 0.464 | 0.736 | +5.5 |

- V(X) - V(D) = 72-139 mV, **41-60 mV below M2's V_dsat at every point**: in this case M2 is in its
  linear region and A1 drives ncg up (to 0.83 V at slow/-40 C; XMAL still has 217 mV over V_dsat).
- In that case V(D) moves by -0.2 to -0.45 mV between the phases (loop gain of A1 and M2 about 330-430
  for the 100-140 mV fall of X); with M1 linear when hot this becomes dI_hold = gds(M1) x dV(D) = -40 nA
  at fast/85 C. Over the input the error is +5.5 / 0 / -40 nA at i_in = -10 / 0 / +10 uA: a line through
  the three points has a slope error of -0.23 % and leaves 11 nA at its middle, inside the 2 % and 50 nA
  rows but a fifth of the 50 nA, from the DC operating point alone.
- In the opposite case X rises to 0.45-0.67 V: the two transmission gates in series drop up to 147 mV at
  10 uA (slow/-40 C, about 7 kOhm each at mid-rail); VDD - V(X) stays >= 0.53 V for the PMOS source.

## 2. J, gm and the gate capacitance

J (hand) = 20 uA; run op 20.3-21.7 uA (above).

gm of M1 (hand, EKV interpolation in moderate inversion):

    gm/ID = 1/(n U_T) * 2 / (1 + sqrt(1 + 4 IC)),   IC = ID / I_spec,   I_spec = 2 n mu C_ox U_T^2 W/L

with n = 1.3, U_T = 25.9 mV, C_ox = 14.4 fF/um^2 (the kit model's oxide, 2.24 nm), mu = 479 cm^2/Vs
(the model's zero-field value): mu C_ox = 688 uA/V^2, I_spec = 4.8 uA for W/L = 4.

| J + i_in | IC (hand) | gm/ID hand (1/V) | gm hand (uS) | gm run op, typ 27 C (uS) | gm run op, all nine points (uS) |
|---|---|---|---|---|---|
| 10 uA | 2.1 | 14.7 | 147 | 141 (at 11.1 uA) | 115-179 |
| 20 uA | 4.2 | 11.4 | 228 | 208 (at 21.1 uA) | 160-262 |
| 30 uA | 6.3 | 9.7 | 292 | 259 (at 31.1 uA) | 179-327 |

At the op's own currents the hand gm is 11-15 % high (no mobility reduction or series resistance in
the hand model). Hot, at 30 uA, M1 is linear (section 1) and gm/ID falls to 5.6-6.8 /V (run op).

Gate capacitance on G (hold; m held at vdd by XMMC, so C_M counts to ground):

    C_G = C_H + C_M + C_gg(M1) + C_gg(XMM1) + C(S1, source side) + C(S1d)

| term | hand (typ) | run op |
|---|---|---|
| C_H: 676 um^2 x 1.5 fF/um^2 + 104 um x 0.04 fF/um (cap_carea, CJSW of the kit's cmim) | 1018 fF | 1018 (typ), 1120 (wcs, x1.1), 917 (bcs, x0.9) fF |
| C_M: 64 um^2 x 1.5 fF/um^2 + 32 um x 0.04 fF/um | 97 fF | 97 / 107 / 88 fF |
| M1: 2/3 W L C_ox + 2 W C_ov (C_ov = 0.63 fF/um) | 38 + 5 = 43 fF (strong-inversion bound) | 28.5-41.4 fF |
| XMM1 (off in hold), S1, S1d | about 5 fF | 2.4 + 0.9 + 1.1 fF |
| **C_G** | **1163 fF** | **typ 1150-1157, slow 1259-1265, fast 1040-1051 fF** |

C_H is 88 % of C_G, so C_G follows the cap corner, not the MOS corner. While sampling, X (C_X = 49-51 fF,
run op: drains of M2, XMP2, S1, S_out and both sides of S_in) hangs on G through S1.

## 3. Settling

With S1 on (R_on = 1.3-10 kOhm, run op) the loop is, for small signals,

    V_G / i_in = 1 / (gm + s (C_G + C_X) + s^2 R_on C_G C_X)

Q = sqrt(gm R_on C_G C_X) / (C_G + C_X) = 0.08-0.34 at the 27 points (well damped), so it is first order:
tau = (C_G + C_X) / gm. A full-scale step (20 uA) settled to 0.1 % of the 10 uA full scale (10 nA)
needs ln(20 uA / 10 nA) = 7.6 tau; the issue's 0.1 %-of-a-full-scale-step rule is ln(1000) = 6.9 tau.
With A2 on, C_M is multiplied: C_G,eff = C_G + A C_M, A = gm(XMM1) / (gm(XMML) + gds(XMML) + gds(XMM1)).

Table 4. Run op values, hand formula.

| corner | T | gm at 10/20/30 uA (uS) | tau (ns) | 6.9 tau, worst (ns) | A (A2 on) | tau with A2, worst (ns) |
|---|---|---|---|---|---|---|
| typ | -40 | 170 / 253 / 318 | 7.1 / 4.7 / 3.8 | 49 | 3.0 / 3.2 / 2.8 | 8.8 |
| typ | 27 | 141 / 208 / 259 | 8.5 / 5.8 / 4.6 | 59 | 2.8 / 2.9 / 1.2 | 10.5 |
| typ | 85 | 119 / 169 / 199 | 10.1 / 7.1 / 6.1 | 70 | 2.6 / 2.0 / 0.7 | 12.3 |
| slow | -40 | 162 / 245 / 310 | 8.1 / 5.3 / 4.2 | 56 | 2.9 / 3.0 / 2.5 | 10.0 |
| slow | 27 | 135 / 203 / 255 | 9.7 / 6.5 / 5.2 | 67 | 2.7 / 2.7 / 1.0 | 11.9 |
| slow | 85 | 115 / 170 / 209 | 11.4 / 7.7 / 6.3 | **79** | 2.6 / 1.7 / 0.7 | 13.8 |
| fast | -40 | 179 / 262 / 327 | 6.1 / 4.2 / 3.3 | 42 | 3.1 / 3.3 / 3.2 | 7.6 |
| fast | 27 | 147 / 212 / 258 | 7.4 / 5.1 / 4.2 | 51 | 2.9 / 3.0 / 1.5 | 9.2 |
| fast | 85 | 120 / 160 / 179 | 9.1 / 6.9 / 6.2 | 63 | 2.7 / 2.2 / 0.7 | 11.1 |

6.9 tau <= 79 ns without A2 and <= 95 ns with it (7.6 tau: <= 105 ns), against 400 ns and the 480 ns phase.
A2's gain is only 0.7-3.3 (XMM1 at 30 uA is pushed linear by its diode load: V(m) = 0.11-0.20 V), so
C_M(1 + A) = 0.15-0.43 pF and the boost slows the loop by 5-27 %.

What sets the settling figure is not the input step but A2's turn-off at 160 ns: m jumps from V(m) =
0.11-0.45 V (run op) to vdd, 0.75-1.09 V, and puts C_M dV_m / C_G = 63-92 mV on G (hand with op values)
while S1 is still closed, i.e. a current error of order gm dV_G = 7-30 uA that the loop then removes:
t = 160 ns + tau ln(gm dV_G / 10 nA) = 186-237 ns over the 27 points (hand, small-signal; typ/27 C:
196-219 ns), which agrees with the schematic probe of 190-220 ns of the second review (case 4; R2-4 in doc/design_review.rst). Margin to
400 ns: about 160 ns; an earlier phim turn-off would gain the same number of ns.

**The settle bench** (blocks/si_cell/benches/settle.sp, post script hoard_bias/measure.py) measures this on
the extracted netlist, where devices are renumbered and M1's drain current can't be read. It reads V(G)
instead: M1's drain is held by the regulated cascode, so its current is a function of V(G) alone, and near
the final value an error dV_G is a current error gm dV_G. The bench measures that gm itself, at the final
value of each step: 1 uA over the V(G) difference between the settled +10 uA and +9 uA samples (up step),
and -10 and -9 uA (down step). The band is then 10 nA / gm in V(G) (about 30-60 uV). The settling time
runs from the start of phi1's rising edge to the last time V(G) leaves that band before phi1 falls; the
final value is V(G) at the end of the next sampling phase with the same input, so a slow creep within the
480 ns phase is not taken as final. A step that does not happen (gm times the V(G) change under half of
the 20 uA step) or that is still outside the band when phi1 falls prints the whole window, 480 ns.

Second simulation (tests/test_settle_second_sim.py, typ/27 C, schematic, the bench's own deck with M1's
drain current saved as well): up step 196.7 ns from V(G), 196.8 ns from the drain current; down step
218.5 and 218.3 ns (run at commit c9b759b). Hand: 196-219 ns (above). The test holds the two within 5 %. Hand check of the
search itself (tests/test_measure.py): a first-order step of 1000 times the band settles in
ln(1000) tau = 6.91 tau, the bench's 20 uA step to 10 nA in ln(2000) tau = 7.60 tau.

## 4. Droop from gate leakage

In hold the gate current I_leak discharges C_G; the held current moves by

    dI = gm * I_leak * t_hold / C_G,   t_hold = 500 ns

I_leak is the net DC current drawn from the held G (run op: the current of the VCVS that holds xh's G),
with the parts from PSP's igs + igd + igb (`ige`): M1 draws, XMM1 (drain at vdd) and S1d (gate at
phi1b = 1.2 V) return some.

| point (hold) | I_leak net | M1 / XMM1 / S1d (pA) | gm (uS) | C_G (fF) | droop with C_H | without C_H (C_G - C_H) | bare M1 gate (no C_H, no C_M) |
|---|---|---|---|---|---|---|---|
| fast, 85 C, 30 uA | 36.9 pA | 41.0 / -1.3 / +3.4 | 178 | 1051 | **3.1 nA** | 24.6 nA | 80 nA |
| fast, 27 C, 30 uA | 17.2 pA | 20.6 / -0.8 / +2.7 | 258 | 1045 | 2.1 nA | 17.3 nA | 65 nA |
| typ, 85 C, 30 uA | 11.1 pA | 11.8 / -0.3 / +0.6 | 198 | 1157 | 1.0 nA | 7.9 nA | 28 nA |
| typ, 27 C, 20 uA | 4.1 pA | 4.9 / -0.2 / +0.6 | 208 | 1152 | 0.4 nA | 3.2 nA | 14 nA |
| slow, 85 C, 30 uA | 3.8 pA | 3.8 / -0.05 / +0.1 | 209 | 1265 | 0.3 nA | 2.7 nA | 10 nA |

(Hand formula, run op values; all 27 points: -0.1 to +3.1 nA with C_H.) M1's gate current is about
10 pA/um^2 at fast/85 C and 30 uA (41 pA over 4 um^2; V(G) = 0.45 V). Against +-10 nA: 3.1 nA with the
1 pF cmim, a 3x margin; without C_H the droop is 25 nA, over the row (DR1); more MOS gate area adds
C and I_leak in the same ratio and does not help, which is why the hold capacitance is a cmim.
The monograph's condition (eq. 4.37) in numbers: C_G / G_in = C_G x V(G) / I_leak = 1.05 pF x 0.45 V /
37 pA = 13 ms >> T_S = 1 us; the droop row is the sharper test, since 500 ns of leakage already moves
V(G) by 18 uV.

Correction (section 10.3): the run op above held XMM1's drain at vdd, where it returns a little current.
In the hold its drain m is clamped to vss (XMMC on, XMMT off), so XMM1 sits at V_DS = 0 with its whole
channel under V(G) and draws from G: 20.4 pA at fast, 85 C, +10 uA, beside M1's 37.9 pA and S1D's -3.6 pA
(transient, schematic, blocks/si_cell/probes/droop_window.sh at b31b9a1). The net is then about 55 pA, not
37 pA, and the droop is 5.1 nA there, not 3.1 nA.

## 5. Charge injection, with and without the dummy

When S1 (NMOS 1/0.13) opens, G receives half its channel charge and, through the overlap on its G
side, the gate swing from the moment S1 cuts off (gate at V(G) + V_T) down to 0:

    q_ch = W L C_ox (V_GS - V_T),  V_GS = 1.2 V - V(G)
    q_G  = q_ch / 2 + C_ov (V(G) + V_T)
    dV_G = q_G / C_G,   dI = gm dV_G   (negative: electrons lower V(G), M1 carries less)

with W L C_ox = 1 x 0.13 x 14.4 = 1.87 fF (drawn L), V_T and V_GS - V_T of S1 (with body effect) and
C_ov = PSP's cgsol (0.56-0.60 fF for W = 1 um) from run op, at i_in = 0 (the offset bench's input).

Run op for the left columns, run offset (`make -C docs/si_cell/op offsets`, 2026-12-22) for the last two.

| corner | T | V(G) | V_T(S1) | q_ch/2 (fC) | C_ov(V(G)+V_T) (fC) | dV_G (mV) | dI hand (nA) | offset run, no dummy (nA) | offset run, with dummy (nA) |
|---|---|---|---|---|---|---|---|---|---|
| typ | -40 | 0.443 | 0.526 | 0.22 | 0.56 | 0.68 | -171 | -178 | -2.0 |
| typ | 27 | 0.432 | 0.502 | 0.25 | 0.54 | 0.68 | -142 | -148 | -2.7 |
| typ | 85 | 0.424 | 0.478 | 0.28 | 0.52 | 0.69 | -117 | -121 | -2.6 |
| slow | -40 | 0.488 | 0.576 | 0.13 | 0.60 | 0.58 | -142 | -145 | +1.2 |
| slow | 27 | 0.476 | 0.556 | 0.16 | 0.58 | 0.59 | -119 | -120 | +1.0 |
| slow | 85 | 0.467 | 0.533 | 0.19 | 0.56 | 0.59 | -101 | -102 | +0.7 |
| fast | -40 | 0.400 | 0.466 | 0.31 | 0.52 | 0.79 | -208 | **-225** | -10.0 |
| fast | 27 | 0.389 | 0.442 | 0.34 | 0.49 | 0.80 | -170 | -173 | +1.7 |
| fast | 85 | 0.387 | 0.418 | 0.37 | 0.47 | 0.81 | -129 | -115 | +15.4 |

The hand estimate is within -8 %/+11 % of the bench at all nine points. The overlap term is larger than
the channel term (0.47-0.60 fC against 0.13-0.37 fC), and the worst point is fast/-40 C: there V(G) is
lowest, so S1 has the most overdrive, gm is high and C_G (bcs) small. The split of q_ch is near half:
the switching parameter B = (V_GS - V_T) sqrt(beta / (U C_G)) = 0.25-0.81 for the 1.2 V/ns edge
(beta = mu C_ox W/L of S1), the fast-edge regime, where the charge splits about evenly.

The dummy S1d (W/2, D = S = G, gate phi1b rising as phi1 falls) forms its channel from G,
(W/2) L C_ox (V_GS - V_T) = q_ch/2, and its two overlaps (W/2 each) couple the rising 1.2 V swing with
W C_ov in total: to first order it returns what S1 put on G (hand). Run offset: with the dummy
-10.0 to +15.4 nA over the nine points, 87-99 % cancelled (the residue, largest at fast, is the part of
S1's overlap coupling seen while S1 still conducts, and the non-half split), against +-200 nA.

The dummy fault (dummy_open: S1d's gate on vss, so it never conducts): run offset gives -101 to -225 nA
on the schematic netlist, **over the -200 nA limit by 25 nA at fast/-40 C** (typ/-40 C keeps 22 nA,
fast/27 C 27 nA, the other six points 52-99 nA); `make prelayout` (S1d removed, docs/si_cell/prelayout.md)
gives the same -225 nA. An earlier schematic run, with M1 = 4/2 um (half its present gm), gave -56 to
-161 nA and would have left the row met. Planted in the layout (tests/faults/dummy_open.patch), the fault
is caught by the sign-off run on the extracted netlist: -365 nA at fast/-40 C, 7 of the 9 points outside
(`signoff run signoff/si_cell.toml`, faults check; docs/si_cell/datasheet.md names the run). The layout's
wiring adds coupling to G, which is why the extracted figure is larger than the schematic's.

*Now (section 9):* S1d's gate is phi1ab, and the fault draws it on vss. On the schematic the dummy's
absence gives -103 to -227 nA (`make -C docs/si_cell/op offsets` on the present cell: -227 nA at fast,
-40 C, the only point past -200 nA), much as before. The new layout adds far less to G, so the sign-off
run at f606ca6 catches the fault at that one point only: -220.4 nA at fast, -40 C, 20 nA past the limit
(the other eight points -108 to -184 nA). It is still caught, with a thin margin; the design is not made
weaker to widen it.

## 6. The Miller amplifier: when it switches, its current

A2 (XMM1 1/1, a quarter of M1, on G; load XMML; C_M from G to m) is enabled by phim, high 10-160 ns into
each 480 ns phi1, and XMMC clamps m to vdd while phim is low. So A2 turns on and off only while S1
drives G, never while G floats (DR2): with G floating its step would stay on G. In numbers (hand, run op
values), the turn-off step of m, 0.75-1.09 V, puts C_M dV_m / C_G = 63-92 mV on G; held, that would be
7-30 uA of error against a droop row of +-10 nA (about 50 uV on G) and an offset row of +-200 nA
(about 1 mV). Driven, the diode loop removes it in 7-8 tau (section 3), finished by about 240 ns,
well before S1 opens at 480 ns (after 160 ns, 320 ns = 28 tau or more remain).

*Now (section 9):* A2 is enabled by phimb, low 10-160 ns into each sampling phase. XMMT (PMOS, gate
phimb) feeds the load XMML from vdd while phimb is low; in hold phimb is high, XMMT is off and the NMOS
XMMC clamps m to vss, so C_M is referred to M1's source and the supply no longer reaches G through it.
The turn-off step of m is now from V(m) = 0.11-0.47 V (run op of the present cell, xm) down to 0, so it
puts C_M dV_m / C_G = 8-44 mV on G (hand, C_M = 97 fF, C_G = 1047-1273 fF from the same run), half of
the step to vdd or less; the loop removes it while S1 still drives G, as before.

Current (run op, xm): I(A2) = 2.2-7.0 uA over the nine points and the three inputs, for 150 ns of each
1 us period: 0.3-1.1 uA on the mean. Supply budget:

| branch | hand (uA) | run op (uA) |
|---|---|---|
| ibias diode XMB0 (from the cell's supply in the bench) | 5 | 5 |
| XMPB and XMPC legs | 5 + 5 | |
| J | 20 | 20.3-21.7 |
| A1 (XMAL) | 0.625 | 0.74-0.85 |
| static total, A2 off | 35.6 | 36.2-38.3 |
| A2, on 15 % of the period | 0.15 x (2.5-7.5) = 0.4-1.1 | 0.3-1.1 |
| **mean** | **36.0-36.7** | **36.6-39.3** |

The supply bench (blocks/si_cell/benches/supply.sp, mean over one period) measured 36.4-39.3 uA over the
nine points and three inputs, against the 60 uA limit: 21 uA of margin. A2 is 1-3 % of the mean supply.

## 7. Simulator accuracy

The held current is read to about 1 nA of a memory current of 10-30 uA, i.e. 1e-4 of it; V(G) must then be
right to a few uV (gm = 120-330 uS). ngspice's default reltol is 1e-3: each time point's Newton iteration
may stop with V(G) about 0.5 mV off, which is of order 100 nA of memory current. The transfer bench showed
it: on the schematic at fast/27 C the residuals from the best line jumped from one 1 uA step to the next,
and the figures moved with the time step by more than the effects measured.

Table 5 is docs/si_cell/accuracy.md (`sh blocks/si_cell/probes/accuracy.sh`, commit c9b759b): the
transfer bench on the schematic at fast/27 C, with reltol 1e-3 (the default), 1e-4 and 1e-5 and time steps
from 2 ns down to 0.1 ns. At 1e-3 the nonlinearity reads 0.077-0.296 % and the gain error -0.37 to
-0.72 % depending on the step, with jumps of up to 41 nA between neighbouring residuals; at 1e-4 still
0.058-0.069 % and jumps of 5-12 nA; at 1e-5 0.020-0.024 % and -0.277 to -0.280 % at every step from
2 ns to 0.2 ns, with jumps under 2 nA.

With reltol = 1e-5 the four steps agree within 0.004 % and 0.003 %, and the residuals are a smooth bow.
So signoff/si_cell.toml sets [spice] options = "reltol=1e-5" for every bench. The transfer, offset, droop
and supply benches step at 2 ns and save only the vectors they measure; the settle bench steps at 1 ns.
Those choices rest on runs that were not kept (copies of the benches and of one extracted run folder,
build/explore/ and a scratch folder, 2026-12-22): the settle figure moved by at most 0.06 ns between 1 and
0.5 ns at the nine schematic points; one extracted offset sample (fast/27 C, seed 18) moved by 0.08 nA
between 1 and 2 ns, and its run took 5.7 s at 2 ns with only i(vmeas) saved against 9.8 s at 1 ns with
every vector.

The first sign-off's figures were made at the default reltol. Of the extracted offset, 42-79 nA then,
41-74 nA now (offset_mc's widest 83.9 nA both times; docs/si_cell/datasheet.md): most of it is the
layout's coupling to G, not numerical. The schematic offset moved more, from -2.7..+15.4 nA to
-11.6..+1.3 nA (docs/si_cell/prelayout.md, `make prelayout` at commit 7d2d3af).

**The operating point.** At reltol = 1e-5 the bench's operating point failed in every DC method (gmin and
source stepping) and fell back to ngspice's transient op in 219 of 369 offset runs, and in one mismatch
sample (fast/27 C, seed 18) that failed too, so the run gave no figure. The cause is the load cell's G: at
t = 0 the load holds (its S1 is off), and its G has no DC path but leakage. The benches' phases
(blocks/si_cell/benches/common.inc) now start with ph2 high for the first 5 ns as well, so at the
operating point both cells sample and both gates are diode-connected; gmin stepping then converges
(that sample, run alone from a copy of its folder: offset 61.9 nA, against 65.5 nA through the transient
op and 61.3 nA at reltol 1e-4).
From 6 ns on the phases are as before. The held output still moves by about +-2.5 nA from one period to
the next in that sample (66.5, 61.8, 62.8, 66.4 nA in periods 1-4); the benches read period 2 (offset,
droop) and each period once (transfer), so this is part of their figures.

## 8. The layout faults m1_short_l and a1_to_gate

Both faults were drawn into the schematic netlist and run at the nine points before they were planted in
the layout (`make prelayout`, docs/si_cell/prelayout.md, commit 7d2d3af), then planted as [[fault]]s of
signoff/si_cell.toml (tests/faults/m1_short_l.patch, tests/faults/a1_to_gate.patch).

**M1 at the kit's minimum length** (0.13 um in place of 1 um, same W and fingers), aimed at nonlinearity.
A second-generation cell samples and holds with the same transistor, so M1's own square law cancels; what
is left of M1 in the transfer is its output conductance times the change of its drain voltage between
sampling and holding. The regulated cascode (A1 holding D through M2) keeps that change small, which is
the cascode's purpose, so a larger g_ds of M1 changes little. On the schematic the fault moves the
nonlinearity by -0.030 to +0.049 % of full scale over the nine points; its largest figure is 0.080 %
(fast, 85 C), the design's own 0.083 % (typ, 85 C). On the extracted netlist (faults check of
`signoff run signoff/si_cell.toml`, docs/si_cell/datasheet.md names the run) it reads at most 0.212 %
(slow, -40 C) against the design's 0.127 %: met, with 0.288 % of full scale (29 nA) to the 0.5 % limit.
The fault is not caught. As DR3 says, it is aimed at a row the design protects; it stands in
signoff/pending (`si_cell:faults:m1_short_l`) with this margin, and the design is not weakened to catch it.

*Now (section 9):* the sign-off run at f606ca6 reads 0.014-0.035 % with the fault (largest at slow,
-40 C), below the design's own 0.013-0.182 %: still met, 0.465 % of full scale (46 nA) from the limit.
The a1_to_gate fault is caught by the gain row at all nine points (-67.9 to -103.8 %).

**A1's output shorted to G**, the dead cell of DR4. XM2's gate and A1's output then sit on G: the cascode
no longer regulates D, and A1 drives the memory gate during sampling. On the schematic the offset is
17.3-22.6 uA and the gain error -63 to -102 % at all nine points; the nonlinearity row misses at only 4 of
the 9 (0.086-5.8 %), which is DR4's point: a nearly flat transfer fits a straight line well. The fault is
aimed at the gain row (fails = "spec:gain"), and the sign-off run catches it there at all nine points of
the extracted netlist. It breaks the offset row just as clearly; one row is enough for the catch, and
the gain row is the one DR4 added for this case.

## 9. Robust to clock skew, supply steps and its own wiring

A circuit review of the signed-off cell (runs on the extracted netlist of commit dbe79c2, offset bench,
fast corner, -40 C; its figures are quoted here, not rerun) found five cases in which a row passed in the
project's benches while a chip, or the cell in a chain, would fail. Each is mended below; doc/design_review.rst
names the test or run that now covers each one (C1-C5).

**Assumptions of the project.** The skew between a clock and its complement is taken as 0.5 ns (a real
driver at every corner, against the 0.16 ns within which the old cell held its offset row). A shared
1.2 V rail is taken to move by 10 mV between sample and hold.

### 9.1 S1 opens on its own, advanced phase

In the old cell S1 and the input switch opened on the same edge: moving only the cell's phi1b earlier
gave 153, 331 and 674 nA of offset at 0.1, 0.3 and 0.7 ns (the review; 74 nA aligned), and moving only
XSINP's gate 0.7 ns early gave 567 nA, so the input switch's charge reached G while S1 was still closed.
Now S1 runs on phi1a and the dummy S1d on its complement phi1ab; phi1a falls `adv` before phi1
(blocks/si_cell/benches/common.inc), so the input switch's charge lands on X while G is already held,
and X's final value in hold is set by the next cell, not by that charge. phi1ab is the exact complement
of phi1a (its edge starts with phi1a's). The ports grew by phi1a and phi1ab; the benches make every phase
pair from bench sources, non-overlapping between a cell's sampling and holding phases.

The advance, from a run (`signoff sim signoff/si_cell.toml offset --schematic --samples 0 --corner fast
--at "adv=0,0.5n,1n,2n,3n,5n" --at "sk_1=-0.5n,0,0.5n"` at commit f0815b6): the offset on the schematic,
fast corner, with phi1b (the input switch's PMOS) 0.5 ns early, aligned, and 0.5 ns late (nA):

| adv | -40 C: early / aligned / late | 27 C | 85 C |
|---|---|---|---|
| 0 | **+2640** / -15.0 / -126 | **+2698** / -11.3 / -133 | **+2150** / -1.2 / -114 |
| 0.5 ns | +83.4 / -24.7 / -25.0 | +101 / -26.6 / -26.3 | +104 / -22.8 / -23.0 |
| 1 ns | -24.4 / -25.1 / -25.0 | -26.1 / -26.5 / -26.7 | -23.1 / -23.3 / -23.1 |
| 2 ns | -24.9 / -24.8 / -24.9 | -26.6 / -26.4 / -27.0 | -23.4 / -23.3 / -23.2 |
| 5 ns | -25.2 / -25.0 / -25.1 | -27.0 / -27.0 / -26.7 | -23.6 / -23.1 / -23.4 |

With adv = 0 an input switch 0.5 ns early breaks the row by more than ten times (it opens while S1 still
conducts, and the sampled current loses the input); at 0.5 ns it still moves the offset by 110-130 nA;
from 1 ns on the skew of phi1 moves it by less than 1 nA. The cell uses **adv = 5 ns**: 4 ns beyond the
first advance that holds, for edges slower than the benches' 1 ns. It costs 5 ns of the 480 ns phase;
the settling row's window now ends where S1 opens, at 475 ns.

The bench **offset_skew** (blocks/si_cell/benches/offset_skew.sp) is the offset bench run six times, the
complement of each pair of the cell under test (phi1a/phi1ab, phi1/phi1b, phi2/phi2b) skewed by -0.5 and
by +0.5 ns, one pair at a time; its post script prints the worst (largest magnitude, signed). Its row in
signoff/si_cell.toml takes the offset row's +-200 nA at the nine points. On the extracted netlist (sign-off
run at f606ca6, the same run as the tables below) the six cases read, in nA:

| point | phi1ab -0.5 / +0.5 ns | phi1b -0.5 / +0.5 | phi2b -0.5 / +0.5 | offset, no skew |
|---|---|---|---|---|
| typ -40 C | -9.0 / -3.4 | -3.6 / -3.6 | -3.8 / -3.6 | -3.6 |
| typ 27 C | -9.7 / -4.9 | -5.6 / -5.5 | -5.1 / -5.3 | -5.4 |
| typ 85 C | -9.4 / -5.8 | -6.2 / -6.0 | -6.2 / -6.0 | -6.2 |
| slow -40 C | -2.6 / +0.3 | +0.2 / +0.2 | +0.2 / +0.2 | +0.2 |
| slow 27 C | -3.2 / -0.5 | -0.7 / -0.6 | -0.6 / -0.6 | -0.6 |
| slow 85 C | -3.7 / -1.3 | -1.4 / -1.4 | -1.4 / -1.4 | -1.4 |
| fast -40 C | -22.9 / -12.9 | -14.1 / -13.9 | -14.2 / -13.7 | -14.1 |
| fast 27 C | -22.2 / -14.5 | -15.3 / -15.5 | -15.7 / -15.5 | -15.5 |
| fast 85 C | -18.1 / -13.0 | -13.8 / -14.2 | -13.8 / -14.2 | -14.0 |

Only the dummy's own edge matters: phi1ab 0.5 ns early (S1d's channel starts to form while S1 is still
turning off, so part of its charge comes through S1 from the loop) moves the offset by up to 8.8 nA; the
input and output switches' skews move it by under 1.2 nA. Worst -22.9 nA against +-200 nA.

### 9.2 The Miller plate goes to vss in hold, and J no longer follows the supply

In the old cell XMMC tied m to vdd in hold, so C_M (97 fF of the 1.05 pF on G) coupled vdd into G: a
+1 mV step of the supply during hold moved the held output by 16.9 nA (the review). Now A2 is enabled by
phimb (active low): XMMT feeds its load from vdd while phimb is low, and in hold the NMOS XMMC clamps m to
vss (section 6).

That alone did not mend the row. A probe on the schematic with the plate on vss but the old bias mirror
(the new bench supply_step, 27 C; the netlist between the two commits, not kept) read -47 to -49 nA for
the 10 mV step at all three corners and inputs: the rest was J. XMB1's drain is vbp, which follows vdd
through the diode XMPB, so XMB1's output conductance turns the 10 mV into a change of its current, which
XMP1 copies four times into J; the held output is J less M1's current, so the whole change of J appears in
it. A probe of the node voltages (typ, 27 C, on a copy with XMB0-XMB2 at 4/8 um and no cascode, where the
step moved the held output by 24.8 nA) showed it: V(vbp) rose 9.88 mV, XMPB's and XMP1's V_SG fell by
118 uV, or 24 nA of J at a gm of about 200 uS for XMP1 (hand), while V(G) moved by 2 uV. Longer mirror devices helped little
(L = 2, 4, 8 um: about 48, 30, 19 nA at the three corners, 27 C, on copies of the netlist, not kept; a part of about 12 nA
did not scale with L). Cascoding the mirror did:
- first with the cascodes' gates on ibias (commit b1eb4d3): 3 nA at 27 C, but droop 27.9 nA at slow,
  85 C, -10 uA input (`signoff sim signoff/si_cell.toml droop --schematic` at b1eb4d3): the non-overlap gap
  swings X to the rail, the swing kicks vbp through XMP1, the kick reaches ibias through the cascode's
  gate-drain capacitance, and ibias (about 0.6 pF of gates behind a 1/4 diode, tens of ns) took J with it
  for most of the hold;
- so the cascodes are wide-swing, with their gates on their own node vcn (XMPN, gate vbp, into the diode
  XMBN), and the input leg has its own cascode XMB0C, so the input and the vbp leg stand at the same V_DS.
  A kick on vcn moves n1 only, which XMB1 sees through its output conductance.

The vbp leg alone is cascoded: vbpc only biases J's cascode gate, and its leg's cascode left saturation
when hot (vbpc = 0.39-0.47 V). Margins of the bias devices now (run op, `make -C docs/si_cell/op` at the
present cell; V_DS less PSP's vdss, at i_in = 0): XMB0 28-56 mV, XMB1 35-57 mV, XMB1C 100-347 mV, XMB2
31-266 mV. J = 19.3-19.7 uA at the nine points (was 20.3-21.7 uA: the old XMB1 stood at V_DS = V(vbp),
above XMB0's, about +5 %), and the static supply 38.9-39.4 uA (A2 off; the vcn leg adds 3.75 uA).

The bench **supply_step** (blocks/si_cell/benches/supply_step.sp; since 974ebe3 it steps at five instants and
both rails, section 11, and what follows is the bench as it was) stepped the cell's supply by +10 mV at
2.75 us, in the middle of the hold of 2.50-2.98 us, and printed the change of the held output over that
hold (read at 2.74 and 2.97 us, unscaled, so 230 ns of droop is in it; until b31b9a1 it read at 2.60 us,
inside the load cell's settling, section 10.3), at -10, 0 and +10 uA. Its row in signoff/si_cell.toml takes the droop row's +-10 nA at the nine points.
Extracted netlist (sign-off run at f606ca6, the reads at 2.60 and 2.97 us): **-3.53 to -0.49 nA**; the 27
figures lie within 3.6 nA of zero. The droop row on the same run: -2.68 to +3.18 nA (was -3.0 to +3.0 nA at 7d2d3af).

### 9.3 The wiring's coupling to G

In the old layout g coupled to phi2 (0.18 fF) and not to phi2b (0.003 fF); phi2 rises while G floats,
about 0.2 mV on G, 40-60 nA, most of the gap between the extracted offset (41-74 nA) and the schematic's.
The layout (blocks/si_cell/layout.py) now puts the devices on g together at the left end of the NMOS row
(XMMC, XMM1, MD M1 M1 MD, S1 | S1D), takes g straight up from the S1/S1D axis to a pad between the two
capacitors, runs vss shield tracks beside g's Metal2 tracks, makes every other Metal5 one vss plane with
the hold capacitor's bottom plate, and covers g's TopMetal1 with a TopMetal2 plate on vss. The
transmission gates stand about 35 um from g at the far end of both rows, so phi2 and phi2b pass nowhere
near g; routing phi2b alongside phi2 is not needed there. phi1a and phi1ab share one track beside the
S1/S1D pair, so their couplings to g are equal.

Extracted capacitance between g and each net (fF, summed over the net's pieces, `python3 /tmp/probe/caps.py`
-style sum of the extracted netlist's capacitors: before, `signoff run signoff/si_cell.toml --only pex` at
7886327, the layout of 7d2d3af; after, the sign-off run at f606ca6):

| net | before | after |
|---|---|---|
| phi2 | 0.181 | 0 |
| phi2b | 0.003 | 0 |
| out | 0.464 | 0.001 |
| phi1 / phi1b | 0.634 / 0.684 (S1 and S1d's gates then) | 0 / 0 |
| phi1a / phi1ab | (new) | 0.196 / 0.202 |
| vdd | 0.996 | 0.107 |
| in | 0.233 | 0.001 |
| x | 0.560 | 0.195 |
| d / ncg | 0.693 / 0.685 | 0.175 / 0 |
| phim, phimb | 0.191 (phim) | 0.078 (phimb) |
| m | 0.938 | 1.335 (m is on vss in hold) |
| vss | 11.67 | 24.51 (the shields and the Metal5 plane: +1.2 % of C_G) |

Offset on the extracted netlist at the nine points (nA; before: sign-off run at 7d2d3af, the datasheet of
that run; after: the sign-off run at f606ca6):

| | typ -40 | typ 27 | typ 85 | slow -40 | slow 27 | slow 85 | fast -40 | fast 27 | fast 85 |
|---|---|---|---|---|---|---|---|---|---|
| before | 67.2 | 52.6 | 44.9 | 60.7 | 49.9 | 41.4 | 74.5 | 59.9 | 51.0 |
| after | -3.6 | -5.4 | -6.2 | +0.2 | -0.6 | -1.4 | -14.1 | -15.5 | -14.0 |

The schematic reads -1.8 to -26.9 nA (`make prelayout`, docs/si_cell/prelayout.md), so the layout now
adds +2.0 to +11.3 nA, point by point, where it added tens of nA (the old schematic read -11.6 to +1.3 nA
against 41-74 nA extracted). The margin to +-200 nA grew from 126 nA to 184 nA.

### 9.4 The output node floats, as in a chain

The benches parked `out` at 0.45 V while the cell sampled; in a chain that node floats, and with it
floating the old cell's zero-input read moved by up to 21 nA peak to peak with the previous sample
(the review, fast/-40 C), through 0.46 fF from g to out. The benches now leave it floating
(blocks/si_cell/benches/common.inc), and g to out is 0.001 fF (above). A probe of the offset and
transfer benches with the parking put back (copies of the benches in build/try/park, not kept; schematic,
nine points, the netlist of commit 2926756) read within 0.1 nA of the floating benches (offset
-26.89 against -26.99 nA at fast, 27 C; nonlinearity 0.1648 against 0.1642 % at fast, 85 C): on the
schematic nothing couples out to g. The pattern test of the next issue measures the chain itself.

### 9.5 Settling of a cell driven by a real cell

The settle bench now also reads xload's gate: xload samples xdut's held output through xdut's output and
its own input transmission gates while xdut's cascode moves, as the next cell of a chain. The post script
prints the slowest of the four steps (two per cell). Extracted netlist (sign-off run at f606ca6), ns:

| point | xdut up / down | xload up / down |
|---|---|---|
| typ -40 C | 185.0 / 213.0 | 183.7 / 213.9 |
| typ 27 C | 188.7 / 220.7 | 187.9 / 222.2 |
| typ 85 C | 193.9 / 228.5 | 193.7 / 232.1 |
| slow -40 C | 183.8 / 217.6 | 186.1 / 217.7 |
| slow 27 C | 189.4 / 225.8 | 184.7 / 226.6 |
| slow 85 C | 194.3 / 234.0 | 192.7 / **235.6** |
| fast -40 C | 183.6 / 208.2 | 183.0 / 210.0 |
| fast 27 C | 187.1 / 215.3 | 186.8 / 218.3 |
| fast 85 C | 193.9 / 223.6 | 194.1 / 231.8 |

The load cell is the slower by 0-8 ns; its down step sets the row at every point. Second simulation
(tests/test_settle_second_sim.py, typ/27 C, schematic): both cells' steps from V(G) agree with M1's drain
current within 0.3 ns.

### 9.6 What moved elsewhere

- Nonlinearity on the extracted netlist: 0.013-0.182 % (was 0.041-0.127 %); the largest at fast, 85 C, where
  M1 is linear (section 1). Schematic: 0.010-0.164 % (was 0.014-0.083 %). The parking probe above shows
  that the floating output is not the cause on the schematic; J is about 1.3 uA lower (M1 at 9.3-9.7 uA
  for a -10 uA input), which was not separated from the rest by a run.
- Gain error: -0.08 to -0.27 % (was -0.19 to -0.72 %). Supply: 39.2-40.4 uA (was 36.4-39.3 uA).
- Area 1385 um2 (was 1048 um2), against the 1500 um2 stretch row: the bias cascodes, A2's switch and the
  NMOS fingers folded to 4 um.

## 10. Sizing by the tool: `hoard-bias size si-cell`

Sections 1-9 sized the cell by hand. The cell signed off now is the one that
`hoard-bias size si-cell --range 10u --clock 1M --settle 0.1%` makes from the template schematic
blocks/si_cell/template/si_cell.sch (the schematic of section 9 with a name such as W_M1, L_M1, M_M1 in
place of each size) and the gm/ID tables of `make gmid` (the full grid at -40, 27 and 85 C). The hand
calculation of sections 1-6 is hoard_bias/si_cell.py, one function per equation, with the tables in place of
the hand's device model (n, mu C_ox, V_T). It writes the sized schematic and its netlist, which are committed
(blocks/si_cell/si_cell.sch, si_cell.spice) and which signoff's [[rebuilt]] holds equal to a fresh run in
every CI run.

### 10.1 The rules

Currents: J = 2 R and ibias = R / 2 (20 and 5 uA for R = 10 uA); M1 then carries R to 3 R. Each device that
carries a bias current gets a gm/ID and a length for its role (class Choices), and its width is the current
over the table's current density id/W at that gm/ID, typ and 27 C, rounded to the nearest drawn width on a
log scale (0.5, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 24, 32 um per finger). The two diodes that bias cascodes are
sized from the voltage they must make instead. Widths are per finger; run: the command above at 747397d (the
sizes are the same with this section's later edits of hoard_bias/).

| device | role | rule (choice and why) | computed W | drawn W/L (m) | hand (section 0) |
|---|---|---|---|---|---|
| XMPB, XMP1, XMPN, XMAL | PMOS mirror on vbp | gm/ID 10, L 2: moderate inversion, a V_dsat of about 0.18 V that XMP1 can afford under XMP2; XMP1 = J / ibias = 4 units; XMPN 3/4 of a unit (vcn leg, 3.75 uA), XMAL 1/8 (A1's bias, 0.625 uA) | 7.52 (XMPB) | 8/2, 8/2 (4), 6/2, 1/2 | same |
| XMP2 | J's cascode | XMP1's units at L 1 | - | 8/1 (4) | same |
| XMPC | vbpc diode | V_SG(XMPC) = V_SG(XMP2) + V_dsat(XMP1) + 60 mV at typ, 27 C, so XMP1 keeps 60 mV over V_dsat (the hand design had 59-66 mV by run op, section 1) | 1.17 | 1/1.5 | same |
| XMB0, XMB1, XMB2 | NMOS mirror on ibias | gm/ID 6, L 4: strong inversion, for the mirror ratio | 1.05 | 1/4 | same |
| XMB0C, XMB1C | wide-swing cascodes | gm/ID 20, L 1: weak inversion, the smallest V_GS | 7.03 | 8/1 | same |
| XMBN | vcn diode | vcn = V_GS(XMB1C) + V_dsat(XMB1) + 60 mV at typ, 27 C | 0.405 | 0.5/4 | same |
| XM1, XMD | memory and its dummy | gm/ID 10 at J, L 1 (the plan's 4/1 probe geometry, section 1), two halves for the common-centroid row | 1.9 (a half) | 2/1 (2) | same |
| XM2 | cascode | gm/ID 20 at J - R, L 0.5: the smallest V_dsat where V(X) - V(D) is least | 8.14 | 8/0.5 | same |
| XMA | A1's input | gm/ID 24 at A1's current, L 1: weak inversion, V(D) as low as M2 allows | 1.83 | 2/1 | same |
| XS1, XS1D | gate switch and dummy | 1 um at the kit's minimum L; the dummy half of it | - | 1/0.13, 0.5/0.13 | same |
| XSINN/P, XSOUTN/P | transmission gates | 2 um NMOS, the PMOS twice as wide, minimum L | - | 2/0.13, 4/0.13 | same |
| XMMT, XMMC | A2's enable and m's clamp | 1 um and 0.5 um at minimum L | - | 1/0.13, 0.5/0.13 | same |
| XMM1, XMML | A2 | XMM1 a quarter of M1; XMML at gm/ID = 10 / 4 (a gain near 4), L 2 | 1.0, 0.492 | 1/1, 0.5/2 | same |
| XCM | Miller capacitance | a tenth of C_H's area | - | 8 x 8 | same |
| XCH | hold capacitance | the smallest square (whole um) at which droop and kT/C noise are met at all nine points | - | **24 x 24** | 26 x 26 |

Every size but C_H is the hand design's. C_H is set by the kT/C noise of the stretch noise row at fast,
-40 C, J + R: gm sqrt(kT / C_G) = 19.13 nA against 19.5 nA with 24 x 24 um (C_G = 1005 fF at typ, 27 C by the
estimate); 23 x 23 um would miss it. Droop alone would allow a smaller C_H (4.86 nA at fast, 85 C with 24 x 24).
The hand design's 26 x 26 um came from the architecture's probe ("a cap_cmim of about 1 pF"), not from a
constraint; the tool's design is the one signed off.

### 10.2 The constraints at their worst points

Checked with the tables at typ, slow and fast, -40, 27 and 85 C, and M1 at J - R, J and J + R (printed by the
command; run at b31b9a1, the droop row's figure new since 747397d). A device that must stay saturated may sit up to 10 mV under PSP's V_dsat (the middle
of a smooth knee); M1 itself may leave saturation, since the regulated cascode holds V(D) (section 1), and its
gm is then taken where it is.

| constraint | worst at | value | limit |
|---|---|---|---|
| headroom M2 (V(X) - V(D) - V_dsat at J - R) | typ, -40 C | -1.6 mV | >= -10 mV |
| headroom XMAL (A1's load) | slow, -40 C | 245 mV | >= -10 mV |
| headroom XMA (A1's input) | fast, 85 C | 235 mV | >= -10 mV |
| headroom XMP1 (J) | slow, -40 C | 85 mV | >= -10 mV |
| headroom XMP2 (J's cascode) | slow, 85 C | 219 mV | >= -10 mV |
| headroom XMB1 (mirror) | slow, -40 C | -4.3 mV | >= -10 mV |
| headroom XMB1C (mirror cascode) | slow, 85 C | 146 mV | >= -10 mV |
| headroom XMB2 (vbpc leg) | slow, 85 C | 9.0 mV | >= -10 mV |
| headroom XMPN (vcn leg) | slow, 85 C | 305 mV | >= -10 mV |
| settling | slow, 85 C | 216.9 ns | <= 400 ns |
| droop (gate current of M1 and XMM1, less S1D's) | fast, 85 C | 4.86 nA | <= 10 nA |
| supply current | fast, -40 C | 40.4 uA | <= 60 uA |
| kT/C noise (stretch row) | fast, -40 C | 19.13 nA | <= 19.5 nA |

Since issue 28 the last row prints as "kT/C rule (C_H)", a rule of C_H and not the noise row, and a row
"noise (stretch)" holds the held noise itself: 31.15 nA at fast, -40 C, missed (section 13.3).

The tables are of one 5 um finger. The narrow devices (XMBN 0.5 um, XMMC 0.5 um) are off the tables' width,
and the rounding of XMBN from 0.405 to 0.5 um lowers vcn: the tables give XMB1 -4 to +35 mV over V_dsat,
less than the 60 mV designed in; run op of section 9 (the same sizes) gave 35-57 mV.

### 10.3 Estimates against ngspice

docs/si_cell/estimates.md (`make estimates`): gm, C_G, V(G)'s range, settling and supply current are within
5 % of their ngspice figures; the kT/C noise was 0.46 of ngspice's (a miss then; since issue 28 the noise
estimate counts each source's channel noise through the loop and is 1.026 of it, section 13.3):

- **noise.** A .noise analysis of the sampling cell at typ, 27 C gives 135-145 uV rms on G (1 kHz-100 GHz;
  132 uV below 100 MHz), 2.1-2.2 times sqrt(kT / C_G) = 64 uV, so 28.2 nA of held current against 13.0 nA.
  Besides C_G's kT/C the loop samples the channel noise of M1 and the noise of J, whose source XMP1 copies
  the bias mirror's noise four times (hand reading; the run gives the total only, its split by device was
  not read). So the held noise is over the stretch row's 19.5 nA. If all of it fell as 1 / C_G, about 2.1
  times C_G would meet the row; the part from the bias mirror is band-limited at vbp and need not fall so,
  and no run has tried a larger C_H. The noise row has no bench yet (signoff/pending); C_H's rule uses kT/C,
  which gives the least C_H that could meet the row, not one that does.
- **droop.** The estimate counts the gate currents on the held G: M1's, XMM1's (A2's input, its drain m
  clamped to vss in the hold, so V_DS = 0 under V(G)), less what S1's dummy returns (its gate high over a
  channel at V(G)); S1 itself, off, passes under 1 pA. Its worst, -4.86 nA at fast, 85 C, +10 uA, is
  0.99 of the row's worst, -4.91 nA at the same point (sign-off run at b31b9a1). Until b31b9a1 the estimate
  counted M1 alone (-3.7 nA) and the bench read from 2.60 us; both were wrong, and the two errors hid each
  other at the worst point:
  - The bench's first read at 2.60 us fell inside the load cell's settling: its Miller amplifier turns
    off at 2.66 us, and until about 2.78 us the load's input moves, and with it xdut's output through its
    output conductance. The probe blocks/si_cell/probes/droop_window.sh (schematic, at b31b9a1) reads the
    same output from 2.60, 2.74 and 2.80 us, each scaled to 500 ns: at slow, 85 C, -10 uA +4.31, -0.07 and
    -0.07 nA; at fast, 85 C, +10 uA -2.02, -5.37 and -5.07 nA. From 2.78 us on the output falls at a
    constant rate, and that rate is M1's current following V(G) (over 2.80-2.97 us M1's current moves
    -5.09 nA, V(G) -30 uV per 500 ns at fast, 85 C). The "second, positive droop that grows hot", which the
    notes at ad11588 put down to a current into G, was this settling tail; it is gone at every point.
    The bench now reads at 2.80 and 2.97 us and scales by 500/170; supply_step reads at 2.74 us, before its
    step at 2.75 us, where the tail is at most 0.14 nA at the probed points.
  - The gate currents at 2.90 us (same probe, PSP's igs + igd; V(G), V(D) and gm from its rerun on the same
    netlist after 2310e2b, which added them and repeated every other figure): M1 37.9 pA, XMM1 20.4 pA, S1D
    -3.6 pA at fast, 85 C, +10 uA, with V(G) 0.437 V, V(D) 0.160 V and gm 172 uS; 11.7, 7.0 and -1.8 pA at
    fast, -40 C. The tables (`make gmid` at b31b9a1, read by hoard_bias/si_cell.py's gate_leak_a and q_at at
    that bias, by hand in Python, not a committed command) give 0.84 of the net at fast, 85 C at the run's
    bias (M1 and XMM1 0.89 each, S1D 1.7: the table's short device has more edge per area). The estimate takes
    its own bias, V(G) = 0.446 V where the run has 0.437 V, and there the tables give 58.9 pA; its gm is 151
    uS against the run's 172 uS. The two differences cancel at this point.

  Point by point (nA; bench: sign-off run at b31b9a1, extracted netlist, inputs -10 / 0 / +10 uA, M1 at
  10 / 20 / 30 uA; estimate: hoard_bias/si_cell.py's droop_a and gate_leak_a at b31b9a1 on the tables of
  `make gmid` at b31b9a1, at the same points and currents, read by hand in Python: the command prints
  only the worst):

  | point | bench -10 / 0 / +10 uA | estimate 10 / 20 / 30 uA |
  |---|---|---|
  | typ -40 C | -0.16 / -0.57 / -1.10 | -0.09 / -0.42 / -0.87 |
  | typ 27 C | -0.15 / -0.64 / -1.33 | -0.06 / -0.47 / -1.07 |
  | typ 85 C | -0.14 / -0.71 / -1.56 | -0.04 / -0.55 / -1.37 |
  | slow -40 C | -0.07 / -0.22 / -0.40 | -0.05 / -0.17 / -0.33 |
  | slow 27 C | -0.07 / -0.23 / -0.46 | -0.05 / -0.18 / -0.38 |
  | slow 85 C | -0.07 / -0.25 / -0.52 | -0.04 / -0.20 / -0.44 |
  | fast -40 C | -0.26 / -1.34 / -2.83 | +0.11 / -0.77 / -2.06 |
  | fast 27 C | -0.21 / -1.61 / -3.69 | +0.29 / -0.96 / -2.91 |
  | fast 85 C | -0.15 / -2.00 / -4.91 | +0.30 / -1.64 / -4.86 |

  Away from the worst point the estimate is 0.7-0.9 of the bench, and at 10 uA on fast it has the wrong
  sign (S1D's share, over-read by the table, is then larger than M1's). The constraint and the pair use the
  worst, where it holds; the row keeps 5.1 nA of margin. A third of the worst droop is XMM1's gate, a
  share that a smaller XMM1 or an A2 that does not clamp m to vss would remove; neither was tried.

### 10.4 What the tool's design changed

Sign-off of the hand-sized cell (C_H 26 x 26) at 0d1fa07 against the tool's (C_H 24 x 24) at 747397d and
b31b9a1, all `signoff run signoff/si_cell.toml` on the extracted netlist, nine points. The droop and
supply_step benches changed their first read at b31b9a1 (section 10.3), so those two rows are set beside
each other only at 0d1fa07 and 747397d; every other figure of the two tool's runs is equal.

| row | hand-sized (0d1fa07) | tool's (747397d) |
|---|---|---|
| nonlinearity | 0.182 % | 0.179 % |
| gain | -0.268 % | -0.273 % |
| offset | -15.5 nA | -17.9 nA |
| offset_mc (mean - 3 sigma) | -23.2 nA | -26.7 nA |
| settling | 235.6 ns | 228.2 ns |
| droop | +3.18 nA | -3.27 nA; -4.91 nA at b31b9a1, read from 2.80 us |
| supply | 40.42 uA | 40.42 uA |
| offset_skew | -22.9 nA | -27.5 nA |
| supply_step | -3.53 nA | -3.85 nA; -3.32 nA at b31b9a1, read from 2.74 us |
| area | 1385 um2 | 1283 um2 |
| fault dummy_open | caught at 1 point, -220.4 nA | caught at 3 points, -251.9 nA (and at b31b9a1) |
| fault m1_short_l | 0.035 % (not caught) | 0.039 % (not caught) |
| fault a1_to_gate | caught | caught, -102 % at worst |

The smaller C_G (about 12 % less) raises the injection residue and the droop a little and settles sooner,
as sections 3-5 expect. docs/si_cell/prelayout.md is the schematic run of the tool's design.

## 11. Supply and ground steps at the end of sampling (supply_step, ground_step)

'hoard-bias: architecture', section 2.1 (conditions of use) and 'Design review of the plan', DR23: what the
loop has not corrected when S1 opens is frozen into the held value, so the cell is stepped by 10 mV at the
instants where it can no longer correct a rail's movement, not only in the hold.

### 11.1 The bench

blocks/si_cell/benches/supply_step.sp runs one transient of 24 periods for each input (-10, 0, +10 uA). From
period 3 on, each period holds one step of one rail of the cell under test, which comes back between phi2's
fall and the next sampling phase (990.5 ns into the period), so that the next period samples at the rail's
own voltage again: periods 3-7 step vdd by +10 mV, 8-12 by -10 mV, 13-17 step the cell's own vss (the ground
of M1, C_H and both amplifiers) by +10 mV against the ground of the clocks, the sources and the load cell,
18-22 by -10 mV, each time at the five instants in this order:

| instant | where (1 MHz) | written from clocks.inc as |
|---|---|---|
| hold | 740.5 ns, the middle of phi2's high time | (t2r + tedge + t2f) / 2 |
| s1m40 | 434.5 ns, 40 ns before S1 opens | ti_edge - 40 ns |
| s1m10 | 464.5 ns, 10 ns before S1 opens | ti_edge - 10 ns |
| edge | 474.5 ns, the middle of phi1a's fall (S1 opens) | t1f - adv + tedge / 2 |
| gap | 477 ns, between the end of S1's edge and the start of phi1's (the input switch's) | (t1f - adv + tedge + t1f) / 2 |

clocks.inc now writes every phase from named parameters (per, tedge, t1f, t2r, t2f, tmil, wmil, adv), so the
bench follows the clock. The phases are the same (offset at typ on the schematic: -9.4073, -12.069, -12.972 nA
at -40, 27, 85 C before and after, `signoff sim ... offset --schematic --corner typ` at 600db3d and on the
change), but their edges are now sums of parameters, which moves ngspice's time points by rounding: the
extracted figures of the sign-off at 21a7e42 differ from those at 14aa0ef by at most 0.0052 % of full scale
(nonlinearity), 0.0014 % (gain), 0.22 nA (offset), 0.05 nA (offset_mc), 0.2 ns (settling), 0.03 nA (droop),
0.02 nA (offset_skew), 0.4 nA (pattern history) and 0.37 nA (pattern error), each within the numerical floor
of docs/si_cell/cost.md; and the supply bench's last point fell 4e-22 s short of its 3 us end, so its read
found nothing and failed at every point (the CI run at 974ebe3) until the bench ran to 3.01 us (21a7e42,
40.42 uA again; tests/test_bench_presets.py now holds every written read before its transient's end). Each step has the clock's 1 ns edge, centred on its instant.

The held output is read as the row always read it, 10 ns means: before the step, 5-15 ns before the hold
instant; after it, 5-15 ns before phi2 falls. A step in sampling lands before the hold begins, so its "before"
is read in period 2, which has no step (the same input and the same place in its hold): each figure is the
step's share plus the droop between the two reads (225 ns), as the mid-hold figure always was. The first read
now ends 10 ns earlier in the hold than the old bench's (2.7355 against 2.745 us in period 2); the load cell's
settling left at most 0.14 nA at the old one (section 10.3, blocks/si_cell/probes/droop_window.sh), and that probe
was not run again at the new window. That single
reference holds only while the cell repeats itself from period to period; period 23 has no step either, and
the post script fails both figures when the two reads differ by more than 1 nA (a tenth of the limit). On the
extracted netlist they differ by at most 0.38 nA, on the schematic by at most 0.74 nA. The post script
(python3 -m hoard_bias.measure supply_step) prints each instant's worst and each rail's: vdd_na for the row
supply_step, vss_na for ground_step, the case of largest magnitude with its sign. It costs 99 s of one core at
typ, 27 C on the extracted netlist (three transients of 24 us at 2 ns), eight times the bench it replaces; a
10 ns step left some reads with no point in their window (benches/README.md).

### 11.2 The figures (the design as signed; no mend is in it)

Extracted netlist, the sign-off in the 2-core CI run at 21a7e42 (docs/si_cell/datasheet.md was made from it; the
one made from the CI run at a804f3a, with every window written from the period, gives the rows the same worst figures,
-41.11 and -47.89 nA; the same figures as
`signoff sim signoff/si_cell.toml supply_step` on the bench of 974ebe3 and the CI run at 974ebe3); each cell the worst of both signs and three inputs, nA:

| point | vdd: hold | s1m40 | s1m10 | edge | gap | vss: hold | s1m40 | s1m10 | edge | gap |
|---|---|---|---|---|---|---|---|---|---|---|
| typ -40 | -2.7 | 5.0 | **-39.4** | -0.8 | -2.7 | -5.5 | -5.2 | **-43.1** | -7.7 | -5.5 |
| typ 27 | -2.6 | -6.8 | **-37.5** | -0.8 | -2.6 | -4.5 | -7.0 | **-41.9** | -7.0 | -4.5 |
| typ 85 | 2.6 | 8.5 | **-34.1** | -1.5 | -2.8 | -7.0 | **-10.1** | **-41.4** | -9.6 | -7.2 |
| slow -40 | -3.0 | -5.4 | **-41.1** | -2.4 | -3.0 | -4.8 | -6.0 | **-47.9** | -5.1 | -4.8 |
| slow 27 | -3.0 | 7.4 | **-39.0** | -1.9 | -3.0 | -3.2 | -7.9 | **-45.1** | -3.7 | -3.2 |
| slow 85 | 3.4 | -9.9 | **-37.2** | -2.2 | 3.4 | -3.1 | **10.4** | **-44.5** | -3.8 | -3.1 |
| fast -40 | -2.8 | -4.4 | **-38.2** | -4.9 | -2.7 | -7.4 | -4.6 | **-41.3** | **-14.7** | -7.3 |
| fast 27 | -3.0 | 6.2 | **-36.2** | -5.6 | -3.0 | -7.4 | -7.1 | **-40.6** | **-14.6** | -7.6 |
| fast 85 | -3.1 | 7.6 | **-30.9** | -6.7 | -2.8 | **-13.8** | **-14.8** | **-41.6** | **-18.9** | **-13.5** |

Both rows miss at every point (bold: outside +-10 nA); 10 ns before S1 opens binds everywhere, as a run of the extracted
cell at 9793c18 had seen (+13 to +43 nA for vdd steps 5-35 ns before S1 opened, -60.5 nA for vss late in sampling). The schematic (the same bench,
`sh blocks/si_cell/probes/rail_steps.sh design` at 974ebe3) reads vdd -26.8 to -32.4 nA and vss -31.8 to
-37.8 nA at s1m10: the layout adds about a quarter.

### 11.3 What is frozen 10 ns before S1 opens

`sh blocks/si_cell/probes/rail_step_wave.sh` at 974ebe3 (schematic, typ, 27 C, 0 uA, one +10 mV step, the run
with the step less the run without it):

| after the step | 1 ns | 2 ns | 5 ns | 10 ns (S1 opens) | end of hold |
|---|---|---|---|---|---|
| vss step: V(G) - V(vss), uV | -345 | -322 | -255 | -174 | -176 |
| vss step: V(vbp) - V(vdd), uV | +178 | +172 | +141 | +97 | +9 |
| vdd step: V(G) - V(vss), uV | +234 | +230 | +203 | +161 | +161 |
| vdd step: V(vbp) - V(vdd), uV | -177 | -171 | -140 | -96 | -8 |
| vss step, bias lines tied ideally (a3): V(G) - V(vss), uV | -245 | -205 | -118 | -46 | -49 |

Two things move G while S1 is still closed:
1. **The charge of the step on X and G** (S1 on, X and G one node). X hangs on vdd through XMP2 (its gate
   vbpc follows vdd, its drain junction sits in vdd's n-well) and the PMOS halves of both transmission gates,
   and on the clock lines through the channels of the switches that are on. The step moves V(G) - V(vss) at
   once by -245 uV for vss with the bias lines held still (a3; 2.5 % of the step, about 29 fF of the 1155 fF
   on G). The loop then pulls G back with tau = C_G / gm = 1155 fF / 208 uS = 5.6 ns (section 3's 5.8 ns at
   20 uA); the probe's a3 column falls from -205 to -46 uV between 2 and 10 ns, tau 5.3-5.4 ns.
2. **J's own transient.** vbp has capacitance to nodes that are not vdd (XMB1C's drain, the gate-drain
   capacitance of XMP1 to nj, of XMPN and XMAL to their drains), so it lags a vdd step by 1.8 % and follows a
   vss step by as much; it comes back with XMPB's diode, about 16 ns (178 to 97 uV in 10 ns). J = XMP1's
   current moves with it, by about 200 uS (XMP1's gm, section 9.2) times V(vbp) - V(vdd), and the loop tracks
   J, so G is left where it matches J at S1's opening, and J has come back by the hold.

Hand calculation, vss step 10 ns before S1 opens (typ, 27 C, 0 uA): term 1, -345 uV x exp(-10 / 5.6) =
-58 uV; term 2, G tracking J's fall of 200 uS x 178 uV (-171 uV of G at M1's 208 uS) through the loop, a first
order lag tau_L = 5.6 ns behind an exponential of tau_b = 16 ns: -171 uV x tau_b / (tau_b - tau_L) x
(exp(-10 / 16) - exp(-10 / 5.6)) = -171 x 1.54 x (0.535 - 0.168) = -97 uV. Together -155 uV, against -174 uV
simulated when S1 opens; times 208 uS, 32 nA against the held output's 32.9 nA.

The issue's hand calculation for one instant: a vss step in the hold (typ, 27 C, 0 uA). G floats; its
capacitance to nodes that do not move with vss is that of S1 (source side, 0.9 fF) and S1d (1.1 fF) to their
gates on the clock lines (section 2's table, run op), of C_G = 1155 fF. So V(G) - V(vss) moves by
-10 mV x 2.0 / 1155 = -17.3 uV (hand) against -15.0 uV simulated (probe, end of hold), and M1's current by
208 uS x -17.3 uV = -3.6 nA (hand; -3.1 nA from the simulated shift). The row reads only -0.80 nA there
(the antisymmetric part of the +10 and -10 mV cases, which takes the droop out): the step also moves D by
-40 uV against vss (A1's finite gain with X held by the load: -0.4 nA more of M1's current) and vbp by +9 uV
against vdd (J down by about 1.8 nA, which the output sees with the other sign), which together leave
-3.6 - 0.4 + 1.8 = -2.2 nA by hand against -0.8 simulated: the G term is within 15 % of its simulation, the
J term, from XMP1's hand gm, is the uncertain one.

### 11.4 The ground step in the hold at fast, 85 C: the output's compliance

At fast, 85 C, +10 uA in, M1 carries 29.7 uA and the load cell's input, which is X in the hold, sits at
0.2875 V (the load's M1 at 10 uA). M1 stands at V_DS 0.160 V against PSP's vdss 0.261 V (gds 90.6 uS) and
M2 at 0.127 V against 0.178 V (gds 73.5 uS): both out of saturation (probe, without the step, at 2.90 us).
The ground step moves X by -10 mV against the cell's vss, A1 lets D follow by -101 uV, and M1's current moves
by 90.6 uS x -101 uV = -9.2 nA, plus gm x -18 uV = -3.1 nA of G (gm 172 uS, the probe): -12.3 nA, less J's -1.8 nA, -10.5 nA by
hand against -9.9 nA simulated at the end of the hold. This is the cell's output conductance, about 1 uS
there, the same that makes the gain row's worst point (fast, 85 C); the hold, the gap and 40 ns before all
carry it. It is not a coupling to mend: X cannot stand above the next cell's V_GS, and M1 and M2 at 30 uA need
more than that at fast, 85 C. The ground step measures it because the load cell's ground stays with the
clocks'; a chain whose cells share their local ground would not see it.

### 11.5 Three attempts, and why none is in the cell

`sh blocks/si_cell/probes/rail_steps.sh` at 974ebe3: the supply_step bench on the schematic at the nine
points, the netlist edited as the probe's header says (worst over the nine points, nA):

| variant | supply_step | ground_step | what it shows |
|---|---|---|---|
| design | -32.4 (slow -40) | -37.8 (slow 85) | |
| a1: vbp and vbpc tied to vdd by PMOS capacitors of 64 um2 each (about 1 pF) | -21.0 | -29.1 | term 2 shrinks; about 130 um2 more (hand), near the area row's 1500 um2 |
| a2: a1 with XMP2 at half width, same W/L | -17.0 | -24.9 | term 1 shrinks by XMP2's share |
| a3: a2 with ideal 10 pF ties (not buildable: some 670 um2 of gate) | +12.5 | -18.2 (fast 85, edge) | term 2 gone; term 1 and section 11.4 remain |

a3's +12.5 nA holds about 7 nA of change within every hold at -10 uA (the ideal ties make slow nodes of vbp and
vbpc), seen in both signs; its steps' own share at s1m10 (half the difference of the +10 and -10 mV cases) is 3-10 nA. The fast, 85 C hold stays at -12.8 to
-13.0 nA in every variant (section 11.4). Two more probes, on copies in build/probes not kept: a2 with XMA and XMAL four times
longer at the same W/L (more gain in A1, for section 11.4) rang and lost the cell at typ, 27 C and slow, -40 C
(errors of 0.5-2.5 uA); ideal 10 pF ties with C_H at 17 x 17 um (half its area) read, at typ, 27 C and 0 uA
only, -3.9 nA at s1m10 for vdd but -11.1 nA at the edge for vss, and halving C_H doubles the droop (section 4)
and the kT/C noise.

So neither row can be met by sizes or by capacitors on the bias lines within this template: term 1 is set by
the coupling of X to vdd and to the clock lines (XMP2 and the transmission gates, which the cell needs) against
C_G, and by tau = C_G / gm, which the droop, noise and supply rows fix; section 11.4 is the compliance of a
two-transistor stack at 1.2 V. None of the attempts went into the template, since each still misses both rows
and would cost area for it: the design is unchanged, and both rows stand in signoff/pending with these
figures. What could meet them is a change of the template: a cascode for J whose drain does not face X with
vdd-referred capacitance, switches whose channel charge is referred to the cell's own vss, a faster loop at
the end of sampling, and an output stage with more compliance; none was tried.

## 12. Read windows from the period

Issue 28, item 5: every bench reads its windows from the clock's period and edges. The benches read fixed
times (1.472u, 0.80u-0.95u, ...), so that a bench run with other edges or at another period read the wrong
instants; the issue saw settle.sp say "never settles", with 4x slower edges, for a cell that settles.

**The change.** clocks.inc writes the phase plan from the period per and the edge tedge, as the sizing tool's
class Timing models it (hoard_bias/si_cell.py): t1f = 0.479 per, t2r = per/2, t2f = 0.98 per, tmil = 0.01 per,
wmil = 0.15 per, with 1 ns edges and the 5 ns advance adv, and passes per, tedge, t1f, t2r, t2f and adv to the
control scripts (`.csparam`). Every bench (settle, droop, offset, offset_skew, supply, supply_step, transfer,
pattern) writes each read window, each guard that keeps a failing preset, each input step, settle's printed
T0 and TEND and each transient's length from them; no bench holds a written time
(tests/test_bench_presets.py reads them for one, and runs each control script dry in ngspice at 1 MHz, with
4 ns edges and at 2 MHz: every read strictly before its transient's end). settle's T0 is the start of the
sampling phase's rise (k per - tedge for the cell under test, k per + t2r for the load cell), TEND the start of
the advanced phase's fall, S1 opening (k per + t1f - adv, k per + t2f - adv), its V(G) reads 0.002 per before
S1 opens. What stays absolute: tedge, adv, the skews, the operating-point guard's 5 ns, the maximum steps, and
supply_step's instants s1m40 and s1m10 (40 and 10 ns before S1's edge: distances against the loop's tau of
section 11.3, not parts of the period). The droop is scaled to half a period (500 ns at 1 MHz, Timing's hold).

**Rounding.** Written as fractions, per/2 is 1.06e-22 s less than ngspice's 500n; in a first copy of the change
(t2r = per/2, the input's steps as k per + 0.7 per - tedge) supply_step moved at typ, 27 C from -29.7158 to
-29.9157 nA (vdd) and from -32.8408 to -33.1134 nA (vss), settle by 0.17 ns and transfer's samples by up to
0.52 nA, with no instant moved by more than a rounding (at most 2e-21 s as ngspice evaluates them; the same
runs as below on that copy, not kept). So clocks.inc
writes each phase as its time at 1 us times per / 1 us (`t2r = 500n*(per/1u)`), exactly the number written
before at 1 us, and the input's steps as (k + 0.699)*per and (k + 0.7)*per, which ngspice evaluates to the
very k.699u and k.700u of before (both held bit for bit by tests/test_bench_presets.py). One rounding is left:
ngspice writes a brace's value back into the netlist line with 16 digits, so the pwl's times reach the source
as 4.698999999999999e-06 where 4.699u was written, and the transfer and pattern benches, at a 10 ns maximum
step, take other time points. `sh blocks/si_cell/probes/period_windows.sh a379bca` (schematic, typ, 27 C) runs
both benches as they were at a379bca (old), the same with only the pwl's times written in braces and the
length as ngspice prints it (rt), and as they are now (new): old nonlinearity 0.0126958 %, gain -0.0397522 %,
pattern history 0.61 nA, gain -0.19631 %, error 24.86 nA; rt and new both 0.0124861 %, -0.0403661 %, 0.64 nA,
-0.196633 %, 24.92 nA, every sample equal; the braces alone (the length as written) give rt's transfer
figures, the printed length alone old's (two more runs of that probe's decks, not kept). So what moved them is
the text of the same instants, the benches' own numerical floor at a 10 ns step (docs/si_cell/cost.md: 0.5-0.6
nA), not a moved read.

**Before and after at 1 MHz**, schematic (`signoff sim signoff/si_cell.toml BENCH --schematic --corner typ --at
temp=27 -j 3` before, `-j 2` after, settle also `--corner slow --at temp=85 -j 1`; before: a clean export of
a379bca; after: the same with this section's benches, before their commit):

| bench | figure | before | after |
|---|---|---|---|
| offset | offset_na; offset_mc (3 sigma, 40 samples) | -12.0699; -19.7087 nA | -12.0699; -19.7087 nA |
| offset_skew | offset_na (each of the six cases equal) | -17.2689 nA | -17.2689 nA |
| droop | droop_na at -10, 0, +10 uA | -0.147059, -0.654794, -1.37059 nA | the same |
| supply | idd_ua at -10, 0, +10 uA | 39.4741, 39.9057, 40.0967 uA | the same |
| supply_step | vdd_na, vss_na (all 60 cases and 3 drifts equal) | -29.7158, -32.8408 nA | the same |
| settle, typ 27 C | settle_ns (T0, TEND and the V(G) reads printed equal) | 216.003 ns | 216.002 ns |
| settle, slow 85 C | settle_ns | 227.801 ns | 227.800 ns |
| transfer | nonlinearity_pct, gain_err_pct | 0.0126958, -0.0397522 % | 0.0124861, -0.0403661 % |
| pattern | history_na, gain_err_pct, error_na | 0.61 nA, -0.19631 %, 24.86 nA | 0.64 nA, -0.196633 %, 24.92 nA |

All but transfer and pattern are equal to the printed digits, settle within 0.013 ns at each of its four steps;
transfer's samples moved by up to 0.56 nA (sample 14) and pattern's reads by up to 0.21 nA, by the rounding
above (the probe): 0.021 nA of full scale in nonlinearity, more than the 0.01 nA that the issue takes as the
floor, and within the 0.5-0.6 nA that cost.md found these benches to move by a change of the time points.

**4x slower edges and 2 MHz**, settle on the schematic at slow, 85 C, where it is slowest (`signoff sim
signoff/si_cell.toml settle --schematic --corner slow --at temp=85 --at tedge=4n -j 1`, and `--at per=500n`; the
after-tree above); the post script (`python3 -m hoard_bias.measure settle`) finds every step settled:

| clock | dut up | dut down | load up | load down | settle_ns | tool's estimate |
|---|---|---|---|---|---|---|
| 1 MHz, 1 ns edges | 190.429 | 225.648 | 188.712 | 227.800 | **227.8 ns** | 216.9 ns |
| 1 MHz, 4 ns edges | 198.181 | 233.572 | 193.323 | 232.694 | **233.6 ns** | |
| 2 MHz, 1 ns edges | 110.026 | 145.302 | 107.604 | 147.332 | **147.3 ns** | 136.9 ns |

(ns from T0; the tool's estimates are those that issue 28 gives, at 1 and 2 MHz; the schematic reads 10.9 and
10.4 ns above them.) The 4 ns edges add 4.6-4.9 ns for the load cell and 7.8-7.9 ns for the cell under test,
3 ns of which is its T0, now 3 ns earlier at the start of phi1's slower rise. The old bench, run the same way
at 4 ns edges (the clean export of a379bca), did not say "never settles" on the schematic: it read 232.573 ns
(load down), settled, but with T0 left at the written 1.999 us while phi1 began to rise at 1.996 us, so the
cell under test's steps were 3 ns short (230.572 against 233.572 ns for its down step). Where the issue saw
"never settles" was not reproduced here (only the schematic was run); the post script has no written window
(it reads T0 and TEND from the bench), so it was not changed. At 2 MHz the old bench's written reads fall in
other phases (1.472 us is 472 ns into the third 500 ns period, in phi2's hold).

## 13. The tool's targets and the held noise (`hoard-bias size`, issue 28)

Figures of this section come from the working tree of a379bca with issue 28's change, before its commit (the
change was committed as a804f3a; the 2-core CI run at a804f3a printed the same sizing figures and made
docs/si_cell/estimates.md), on 2026-12-23, with the gm/ID tables of that tree (`hoard-bias gmid ... --grid full`, which now tables gamma and
fknee_hz too); each names its command.

### 13.1 Every quantity of the target enters

The specification's rows are written for 10 uA, 1 MHz and 0.1 %. Before this section `size` took the clock and
the band into its settling and droop estimates but held them against the 1 MHz limits, and printed nothing of
what they did: `--clock 2M` wrote the 1 MHz cell with no word. Now ("hoard-bias: architecture", section 3,
Targets) each row's limit is the locked one times its ratio (R / 10 uA, s / 0.1 %, 1 MHz / f), rounded inward
to four digits and exactly the locked value at the specification's target (DR22; tests/test_size.py holds both),
and the run prints one line for each quantity, what set C_H, the table of limits, each constraint's state and
the devices that differ from the cell at the specification's target. The four targets of the issue
(`hoard-bias size si-cell --range 10u --clock F --settle S`):

| target | settling: estimate / limit | droop: estimate / limit | C_H set by | devices |
|---|---|---|---|---|
| 1 MHz, 0.1 % | 216.9 / 400 ns | 4.857 / 10 nA | kT/C rule | the signed-off cell |
| 2 MHz, 0.1 % | 136.9 / 200 ns | 2.428 / 10 nA | kT/C rule | the same |
| 500 kHz, 0.1 % | 376.9 / 800 ns | 9.713 / 10 nA (within 15 %) | droop and kT/C rule | the same |
| 4 MHz, 0.1 % | 97.13 / 100 ns (within 15 %) | 1.214 / 10 nA | kT/C rule | the same |
| 1 MHz, 0.05 % | 223.8 / 400 ns | 4.857 / 5 nA (within 15 %) | droop and kT/C rule | the same |

No size moves: C_H is set by the kT/C rule at every one of them, which depends on neither the clock nor the band,
and the settling and droop they move stay inside their scaled limits by the estimates. Where an estimate sits
within 15 % of its bound (the tolerance the estimates are held to against ngspice) the run now prints "met, but
within the estimate's 15 % of the bound: the bench decides" rather than "met". That is not caution for its own
sake: `sh blocks/si_cell/probes/targets.sh` (schematic, settle at slow, 85 C and droop at fast, 85 C, with
clocks.inc's period set to each clock; section 12 writes every window from it) reads:

| clock | settle_ns (slow, 85 C) | scaled limit | droop_na at -10 .. +10 uA (fast, 85 C) |
|---|---|---|---|
| 1 MHz | 227.8 | 400 | -5.053 .. -0.118 |
| 2 MHz | 147.3 | 200 | -362.7 .. -301.4: not a droop (below) |
| 500 kHz | 388.3 | 800 | -10.11 .. -0.294: over 10 nA |
| 4 MHz | 100.67 | 100: over it | no figure (below) |

So the 4 MHz cell misses its scaled settling limit by 0.7 ns and the 500 kHz cell its droop limit by 0.11 nA on
the schematic, both where the estimate said "within 15 %" (estimate / bench 0.965 and 0.961). And the droop bench
does not measure at 2 or 4 MHz: its first read waits for the load cell, whose Miller amplifier turns off at
0.16 T and which then settles in a time of its own (about 120 ns), not a share of the period; at 0.795 T of a
500 ns period the load is still moving, and at 250 ns the reads find nothing. A droop at those clocks needs a
first read placed from the load's settling, or a figure that takes droop and the load's settling together; it is
listed with the targets in signoff/pending (plan:command:targets). The 0.05 % band is not run: the settle post
script reads a 10 nA band.

`make targets`, which would size the plan's list (5 and 20 uA at 1 MHz, 10 uA at 2 MHz, 500 kHz and 0.05 %) and
run each cell's benches at the nine points, is not built, nor is the CI case that sizes 20 uA and runs its
shortest bench (DR24): the benches take the period as a parameter but not the range (their inputs are +-10 uA
and ibias 5 uA as written). Both are in signoff/pending.

### 13.2 Refusals name the constraint that binds

A refused target names, of the constraints that gate and are missed at it, the first to cross its bound on the
way from the specification's target (eight steps, each quantity on a log scale, C_H as at the target), with its
figure, point and bound, then the others missed and each width drawn at an end of the series. Before, it named
the first missed in the list's order (`--range 7u`: M2's headroom, -13.5 mV), or stopped at the first width
outside the drawn series (`--range 5u`: XMBN at 0.203 um) before any constraint was checked. Now a width more
than half a step outside the series is drawn at its end and said, and the constraints judge the cell so drawn:

- `--range 7u`: headroom MB1 (mirror), -19.01 mV at slow, -40 C against -10 mV, with C_H = 25 x 25 um; crossed
  at 9.56 uA; also missed: headroom M2, -13.53 mV. XMB1's margin is set by vcn, the diode XMBN's V_GS, and XMBN
  is rounded to the 0.5 um finger from 0.352 um (at 10 uA from 0.405 um): the rounding lowers vcn and squeezes
  XMB1 already below 10 uA. M2 follows M1's width, which rounds to 1.5 um per half from 1.328 um.
- `--range 5u`: headroom MB1 (mirror), -128.1 mV at slow, 85 C, crossed at 9.17 uA, with XMBN drawn at 0.5 um
  where its rule gives 0.203 um (and XMML at 0.5 um for 0.246 um). The cure is the template's: XMBN at a longer
  length (it is a bias diode; its width's rounding is what binds), not a size the tool can pick today.

tests/test_size.py recomputes the path from the sizing's own figures and holds the named constraint to be the
first that crosses, for 5u and 7u, and picks the binding one of two in either order.

### 13.3 The held noise

The noise estimate was gm sqrt(kT / C_G), 13.0 nA at typ, 27 C, 0.46 of ngspice's .noise of the sampling cell
(28.2 nA): the loop samples the channel noise of every device that feeds X, not a resistor's kT/C. The sizing
now integrates each source's drain current noise, 4 k T gamma gm (1 + fknee / f), through the sampling loop
(1 / |gm + j 2 pi f C_G|^2, M1's gm and the gate capacitance, from 1 kHz to 100 GHz as the .noise analysis):
M1 and J's XMP1 at X, and J's bias mirror (XMPB, XMB1 and XMB0) copied into J by gm(XMP1) / gm(XMPB) = 4 and
low-passed by vbp's pole gm(XMPB) / C(vbp), about 11 MHz (XMB0 also by the ibias node's pole). gamma and fknee
are PSP's own (its white noise sid over 4 k T gm, and its flicker knee), now columns of the gm/ID tables;
tests/test_gmid_second_sim.py holds both within 1 and 2 % of a .noise analysis of one transistor (they agreed
within 0.2 %: nmos 0.807 and 1.74 MHz, pmos 1.43 and 408 kHz at slow, 85 C). The kit's pmos has gamma near 1.45,
twice the long-channel 2/3, which is why J's XMP1 is the largest single source.

`sh blocks/si_cell/probes/noise_split.sh` (schematic, typ) runs the same .noise with bias nodes tied to AC ground
by ideal 1 uF capacitors: 28.20 nA at 27 C as the cell is, 20.99 nA with vbp tied (the mirror's part gone),
20.99 nA with the ibias node tied too, 21.32 nA with vbpc, ncg and vcn tied as well (the cascodes and A1 add
nothing). The estimate at typ, 27 C, by source: M1 12.58, XMP1 15.90, XMPB 16.24, XMB1 9.26, XMB0 8.88 nA;
together 28.98 nA (1.028 of ngspice), M1 and XMP1 alone 20.28 nA (0.966 of the vbp-tied run). Over the nine
points the estimate's worst is 31.15 nA at fast, -40 C, ngspice's 30.35 nA (`hoard-bias size si-cell --compare`'s
.noise at every point): 1.026, inside the 15 %; the pending row estimate:si_cell:noise is closed.

What it means for the noise row (stretch, 19.5 nA; its bench is not built: plan:bench:noise): the cell misses it
by the estimate and by ngspice, and `size` now prints the row as missed ("MISSED (stretch row: gates nothing)")
from the same figure that `--compare` holds. C_H is still set by the kT/C rule, gm sqrt(kT / C_G) within 19.5 nA
(19.13 nA at fast, -40 C): a larger C_H lowers all of the noise only as the square root of C_G while slowing
settling, and the bias mirror's share grows as the loop's pole falls toward vbp's. The mends are the template's:
filter vbp (a capacitor to vdd; with vbp tied the noise is 21.0 nA) and lower J's own noise (XMP1 at a lower
gm/ID, a longer length or a source resistor); neither is in this cell.
