# ref: design notes (hand calculations beside ngspice)

The sub-1 V Banba current reference with its 5-bit trim ('hoard-bias: architecture', §2.2), IHP SG13G2 at
1.2 V: the core, a common trim mirror, a fold and three cascoded outputs, Iref = 10 uA, Iref/2 and Iref/4.
First cut, drawn by hand (the tool sizes this block in a later issue) and measured on its schematic; the layout
is the next release's. Every number says whether it is **hand** or which **run** made it:

- **op** — `make ref-op` (blocks/ref/probes/op_points.py) at e8042e6: operating points, loop gain, trim codes
  0, 13, 16 and 31 at the nine points, on blocks/ref/ref.spice with the benches' common.inc (mid code 16,
  outputs at mid-range, 0.4935 V) and signoff/ref.toml's [spice] options. Its tables A-E are quoted below.
- **sign-off** — `signoff run signoff/ref.toml` (`make signoff-ref`) at e8042e6, on the schematic, nine points
  (typ, slow, fast at -40, 27, 85 C); the 2-core CI run at dc881d1 repeats it.
- **rest** — `sh blocks/ref/probes/rest_states.sh` at e8042e6; **inl** — `sh blocks/ref/probes/trim_inl.sh`
  (committed after e8042e6) on e8042e6's netlist and options; **crossings** — `make ref-crossings` at 970484b (docs/ref/crossings.md; the design's netlist is the
  same at e8042e6, whose [spice] options move Iref by about 0.01 %, section 10).

Sources: 'hoard-bias: architecture' §2.2; 'Design review of the plan', DR5, DR6, DR10-DR12, DR15-DR17 and the
second list of review cases 1, 3, 5 (docs/ref/requirements.md); the monograph 'Design aspects of current-mode
CMOS analog-to-digital converters' §5.2 (reference currents I_FS/2 and I_FS/4 from cascoded mirrors) and the
paper 'Switched currents algorithmic AD converter' §3 (the RSD algorithm that uses them).

## 0. The circuit

blocks/ref/ref.sch (made by blocks/ref/ref_sch.py from its device table), netlist blocks/ref/ref.spice; ports
`iref iref2 iref4 trim0 trim1 trim2 trim3 trim4 vdd vss`, no enable. W/L in um; a "unit" is one W/L repeated
(kit devices' m).

| group | devices | what they do |
|---|---|---|
| core | XP1, XP2 (95 units of 1/10 PMOS each) with cascodes XP1C, XP2C (95 x 1/2) | copy the same current into a and b |
| | Q1: 8 npn13G2 (Nx = 1) at a; QN: 64 at c; R1 = 4, R2a = R2b = 35 rppd segments 0.5/12.65 | a = V_BE(Q1); b = V_BE(QN) + I_R1 R1; R2 from a and b to vss |
| op-amp | XNI1/XNI2 NMOS pair 20/10 (b on the diode side), XPL1/XPL2 load 8/8, tail XNT (2 x 1/4) from vbn, limited by XNTL (0.5/10, gate at vdd) | holds a = b, drives the mirror gate vgp |
| bias | XPB (10 units) into the diode XNB (vbn); XNCB, XNCB2 into the diodes XPCB (0.5/2, vcp) and XPCB2 (0.5/6, vcp2); XPCN/XPCNC (10 units) into XNCN (0.5/14, vcn) | cascode gates |
| start-up | QS: 4 npn13G2 with their bases on c; XPSD/XPSM (1 : 8) mirror QS's current up into nsu; XNPD1-4 (0.15/40 each, gates at vdd) pull nsu down; XPSU (1/1) from vgp to vss, gate nsu | pulls the mirror gate down until QN conducts |
| trim | XPF (82 units) and XPT0-4 (1, 2, 4, 8, 16 units), each with its cascode; NMOS switches XSSk (to s) and XSDk (to dmp) on the cascodes' drains, inverters XIPk/XINk | G = (82 + code) / 95 |
| dump | XDP1/XDP2 PMOS pair (2/2), XDL1/XDL2 NMOS mirror, tail XDT (40 units), XCD 15 x 15 um cap_cmim | unity-gain follower: dmp follows s and sinks the steered-off current |
| sum and fold | XNS/XNSC (4 x 4/32, 4 x 8/2) LV-cascoded diode at s; XNF/XNFC the same, 1 : 1, into o | I_fold = I_sum |
| outputs | XPO/XPOC (4 units of 10/20 with 10/2 cascodes) the diode at o; XPR1 (8 units), XPR2 (4), XPR4 (2), each cascoded (vcp2) | Iref = 2 I_sum, Iref/2, Iref/4, sourced |

Hand: I_core = 5 uA designed; unit current in the trim 5 uA / 95 = 52.6 nA; I_sum = (82 + code) x 52.6 nA =
5.16 uA at the mid code; Iref = 8/4 x I_sum = 10.3 uA if the core gave exactly 5 uA (it gives 4.81 uA at typ,
27 C, table A: the resistors were set for Iref at the mid code near 10 uA, section 2).

## 1. V_BE and Delta V_BE

Table A (op). Core at the mid code, outputs at mid-range. V_BE(Q1) = V(a), V_BE(QN) = V(c).

| corner | T (C) | V_BE(Q1) (V) | V_BE(QN) (V) | Delta V_BE (mV) | I_core (uA) | I_PTAT = I(R1) (uA) | I_CTAT = I(R2a) (uA) | PTAT share | Iref (uA) |
|---|---|---|---|---|---|---|---|---|---|
| typ | -40 | 0.7242 | 0.6820 | 42.27 | 4.783 | 1.606 | 3.178 | 33.6 % | 9.874 |
| typ | 27 | 0.6295 | 0.5745 | 55.02 | 4.806 | 2.069 | 2.740 | 43.0 % | 9.919 |
| typ | 85 | 0.5442 | 0.4779 | 66.29 | 4.806 | 2.464 | 2.346 | 51.3 % | 9.918 |
| slow | -40 | 0.7284 | 0.6862 | 42.28 | 4.373 | 1.463 | 2.912 | 33.5 % | 9.029 |
| slow | 27 | 0.6350 | 0.5799 | 55.03 | 4.400 | 1.885 | 2.518 | 42.8 % | 9.084 |
| slow | 85 | 0.5508 | 0.4845 | 66.30 | 4.405 | 2.246 | 2.162 | 51.0 % | 9.095 |
| fast | -40 | 0.7216 | 0.6794 | 42.27 | 5.289 | 1.781 | 3.510 | 33.7 % | 10.913 |
| fast | 27 | 0.6261 | 0.5711 | 55.01 | 5.308 | 2.290 | 3.021 | 43.1 % | 10.940 |
| fast | 85 | 0.5401 | 0.4738 | 66.27 | 5.300 | 2.725 | 2.581 | 51.4 % | 10.918 |

Hand, typ 27 C: Q1 carries I_core - I_R2a = 4.806 - 2.740 = 2.066 uA over 8 units, QN carries I_R1 = 2.069 uA
over 64 (QS's base current aside), so the current densities differ by 8 x 2.066 / 2.069 = 7.99 and
Delta V_BE = n V_T ln 7.99 = 53.7 mV for n = 1 (V_T = 25.85 mV). The run gives 55.0 mV, 2.4 % more (the
model's emission coefficient and the units' base currents; not separated here). Over temperature Delta V_BE =
42.27 / 55.02 / 66.29 mV, 0.192 mV/K, within 0.2 mV of the line through the ends; V_BE falls 1.44 mV/K (0.7242 to
0.5442 V at typ). V_BE spans 0.540-0.728 V over the nine points (the plan's 0.59-0.76 V was for one emitter at
about 2 uA: here Q1 is 8 units at 0.26 uA each, which lowers V_BE by about V_T ln 8, 54 mV at 27 C).

## 2. R1, R2, N and the PTAT share

Hand: an rppd segment 0.5/12.65 um is 260 Ohm/sq x 12.65 / 0.506 + 70 Ohm of heads = 6.57 kOhm at 27 C (the
kit's model: w + 6 nm, 35 Ohm um of head at each end of a 0.5 um wide segment); R1 = 4 segments = 26.3 kOhm,
R2 = 35 segments = 230 kOhm. Against the run at typ, 27 C: I_R1 = (Delta V_BE - (V(a) - V(b))) / R1 =
(55.02 - 0.70) mV / 26.3 kOhm = 2.065 uA (run 2.069), I_R2a = 0.6295 V / 230 kOhm = 2.737 uA (run 2.740).

N = 8 (8 : 64 units; section 9 says why units). The ratio R2/R1 = 35/4 = 8.75 sets the temperature
coefficient. Hand, at zero coefficient: dI/dT = (dDelta V_BE/dT) / R1 + (dV_BE/dT) / R2 - tc_R I = 0, with
0.192 mV/K / 26.3 kOhm = 7.30 nA/K, -1.44 mV/K / 230 kOhm = -6.26 nA/K and the rppd's tc1 of 170 ppm/K on
4.81 uA, 0.82 nA/K: +0.22 nA/K left, a coefficient of +46 ppm/K. Without the resistors' coefficient the ratio
would be 1.44 / 0.192 = 7.5, the plan's; the rppd's positive coefficient asks for more PTAT, hence 8.75. The
run: I_core 4.783 / 4.806 / 4.806 uA at -40 / 27 / 85 C (typ), +0.48 % from -40 to 27 C and flat to 85 C (the
residue is V_BE's curvature). The PTAT share is then 43 % at 27 C (33.6 % cold, 51.3 % hot), above the plan's
35-38 %, which left the resistors' coefficient out.

## 3. The op-amp and the loop

An NMOS pair: the input common mode is V_BE, 0.540-0.728 V, too low for a PMOS pair under 1.08 V (its sources
would sit at V_BE + V_SG > 1.2 V). The pair's tail (XNT, 2 x 1/4 from vbn, 1 uA by the ratio) follows the core's
current; XNTL, a 0.5/10 NMOS with its gate at vdd in series with XNT's source, degenerates it to 0.50-0.69 uA at
the working point (table E) and caps it when the mirror gate is pulled low: without it the circuit had a third rest state at
about 40 uA, where the tail grew with the current, the load could not follow, XNI1 went into triode and the
op-amp could no longer pull vgp up (an earlier sizing, in transient and operating point). The load XPL1/XPL2
(8/8) is at the current density of the core's mirror, so the output rests at the mirror gate's voltage.

Table B (op). Offset = V(a) - V(b); the loop broken at XNI1's gate by a 0 V source with 1 V AC between b and
the gate: T = -(v(b) - v(a)) / (v(gate) - v(a)).

| corner | T (C) | V(a) - V(b) (mV) | input CM (V) | V(vgp) (V) | V(ot) (V) | T0 (dB) | f_u (kHz) | PM (deg) |
|---|---|---|---|---|---|---|---|---|
| typ | -40 | +0.435 | 0.724 | 0.750 | 0.497 | 46.7 | 123 | 84.2 |
| typ | 27 | +0.701 | 0.629 | 0.775 | 0.459 | 43.7 | 83 | 85.8 |
| typ | 85 | +0.947 | 0.544 | 0.806 | 0.429 | 41.7 | 61 | 86.7 |
| slow | -40 | +0.453 | 0.728 | 0.706 | 0.476 | 46.8 | 120 | 84.1 |
| slow | 27 | +0.690 | 0.635 | 0.731 | 0.440 | 43.8 | 80 | 85.7 |
| slow | 85 | +0.908 | 0.551 | 0.761 | 0.412 | 41.9 | 59 | 86.7 |
| fast | -40 | +0.419 | 0.722 | 0.797 | 0.519 | 46.6 | 126 | 84.2 |
| fast | 27 | +0.767 | 0.626 | 0.822 | 0.479 | 43.4 | 85 | 85.8 |
| fast | 85 | +1.109 | 0.540 | 0.852 | 0.448 | 41.2 | 62 | 86.8 |

- Headroom: XNI1 has 161-302 mV over V_dsat and the tail XNT 218-384 mV (table C); the worst is the input
  pair at slow, -40 C, where the common mode is highest against a 1.2 V supply less XPL1's V_SG.
- Gain: T0 = 41.2-46.8 dB with the real load (the core's legs, the trim mirror and every copy of vgp); the
  loop's error V(a) - V(b) from finite gain is below the systematic offset.
- Offset: systematic +0.42 to +1.11 mV, growing with temperature (the tail current and V_DS mismatch of the
  load); it moves Iref by about 0.37 / 55 mV = 0.67 %/mV (hand: the PTAT share over Delta V_BE), so its
  0.69 mV change from -40 to 85 C at fast is part of the temperature coefficient of section 2, and the trim
  takes out its value at 27 C. Random offset: the kit's mismatch over 40 samples is inside the untrimmed_mc
  spread (section 9).
- Phase margin: 84.1-86.8 degrees at every point: the dominant pole is the mirror gate vgp, loaded by 363 units'
  gates; the diode nodes a and b are near 8 MHz by hand (V_T / 2.07 uA = 12.5 kOhm of Q1 beside R2a's 230 kOhm,
  with about 1.6 pF, mostly the op-amp's 20 x 10 um input gate), two decades above f_u = 59-126 kHz.

## 4. Rest states and the start-up

A Banba core rests (1) with no current at all, and (2) with current in R2a and R2b alone while the diodes are
off: then a = b at any current low enough, and only the op-amp's offset decides where it goes. The start-up
senses the diodes, not the branch current: QS, 4 npn13G2 units with their bases on c (QN's node), carries 1/16 of
QN's current; XPSD/XPSM mirror it 1 : 8 into nsu against the weak pull-down XNPD1-4 (a 0.15/160 um NMOS at
vdd). While QN is off, nsu is low and XPSU (1/1 PMOS, source on vgp, drain to vss) pulls the mirror gate down:
the mirror, the bias and the op-amp's tail turn on, a and b rise until the diodes conduct. Once QS's current,
mirrored eight times, exceeds the pull-down's, nsu goes to vdd (1.182-1.191 V at the working point against a
mirror gate at 0.706-0.852 V, op at e8042e6), so XPSU's V_SG is negative: it lets go cleanly and draws nothing in
operation (the start-up branch, QS's collector current and the pull-down, is 0.25-0.35 uA, table E).

Rest (transients of 30 us from the two states, each offset sign, with and without XPSU):

| start | corner | offset | with start-up: Iref at 30 us (uA), V(a) (V) | without: Iref (uA), V(a) (V) |
|---|---|---|---|---|
| supply ramp 0 to 1.2 V in 10 us (all nodes at 0) | typ, 27 C | -5 / +5 mV | 10.39, 0.632 / 9.43, 0.626 | 0.0001, 0.0001 / 0.0001, 0.0001 |
| a = b = 0.40 V, vgp = 0.90 V, supply at 1.2 V | typ, 27 C | -5 / +5 mV | 10.38, 0.632 / 9.44, 0.626 | 0.0001, 0.0001 / 0.0001, 0.0001 |
| supply ramp, as above | slow, -40 C | -5 / +5 mV | 9.47, 0.731 / 8.58, 0.725 | 0.0000, 0.0000 / 0.0000, 0.0000 |
| a = b = 0.40 V, as above | slow, -40 C | -5 / +5 mV | 9.45, 0.731 / 8.60, 0.725 | 0.0000, 0.0000 / 0.0000, 0.0000 |

(Mid code, so Iref is the untrimmed one with the offset.) Without the start-up both starts end at zero
current: the state with the diodes off did not hold in these runs, it drained to the zero state, which the
self-biased op-amp and bias cannot leave. With it, both reach the working point at both offsets. The operating
point of ngspice can find the zero state too (section 10).

The startup row (sign-off): for each of the ramps (10 us, 1 ms) and offsets (-5, 0, +5 mV, a threshold shift of
XNI1, bench only), the code nearest 10 uA is searched at the operating point with the offset in place, then the
supply, the bits and the loads ramp from 0 V and Iref is read 20 us after the ramp's end. The farthest from
10 uA of the six: 9.875 (slow, -40 C) to 10.050 uA (fast, -40 C) against 9.5-10.5 uA, met at all nine points;
startup_mc (the project's own row: 10 mismatch samples at each corner at -40 C, both ramps, no added offset):
9.925-10.067 uA, every sample met.

## 5. The trim: span and step

Hand: the legs are units of the core's mirror, G(code) = (82 + code) / 95, G(0) = 0.8632, G(31) = 1.1895, one
step 1/95 = 1.053 % of the core-equivalent current. The plan's span 1/(1 + s) to 1/(1 - s) = 0.870 to 1.176
for s = 15 % is inside it (DR10); the step at the highest core current, 11.5 uA, is 11.5 / 95 = 0.121 uA =
1.21 % of 10 uA, half a step 0.61 % plus the solver's 0.33 % = 0.94 % within 1 %. G = 1 falls at code 13 (the
summed legs equal the core leg), so the mid code, 16, has G = 1.0316: the resistors were set for Iref(16) near
10 uA at typ (9.92 uA at 27 C). A core-equivalent current c = Iref(13) is brought to 10 uA by some code when
10 / 1.1895 <= c <= 10 / 0.8632 uA, that is 8.41-11.59 uA, which holds the 8.5-11.5 uA of s = 15 %.

Table D (op). G = Iref(code) / Iref(13); step = (Iref(31) - Iref(0)) / 31.

| corner | T (C) | Iref(0) (uA) | Iref(13) | Iref(16) | Iref(31) | G(0) | G(31) | step (% of 10 uA) |
|---|---|---|---|---|---|---|---|---|
| typ | -40 | 8.260 | 9.571 | 9.874 | 11.389 | 0.8630 | 1.1900 | 1.009 |
| typ | 27 | 8.298 | 9.615 | 9.919 | 11.441 | 0.8630 | 1.1900 | 1.014 |
| typ | 85 | 8.299 | 9.614 | 9.918 | 11.440 | 0.8632 | 1.1898 | 1.013 |
| slow | -40 | 7.554 | 8.752 | 9.029 | 10.413 | 0.8631 | 1.1897 | 0.922 |
| slow | 27 | 7.601 | 8.806 | 9.084 | 10.476 | 0.8631 | 1.1896 | 0.928 |
| slow | 85 | 7.611 | 8.817 | 9.095 | 10.489 | 0.8632 | 1.1896 | 0.928 |
| fast | -40 | 9.128 | 10.578 | 10.913 | 12.592 | 0.8629 | 1.1904 | 1.117 |
| fast | 27 | 9.151 | 10.604 | 10.940 | 12.622 | 0.8630 | 1.1903 | 1.120 |
| fast | 85 | 9.137 | 10.584 | 10.918 | 12.594 | 0.8633 | 1.1899 | 1.115 |

G(0) = 0.8629-0.8633 and G(31) = 1.1896-1.1904 at every point: the hand values to 0.04 %. The worst step,
1.120 % at fast, 27 C, belongs to a core-equivalent of Iref(13) = 10.60 uA: scaled to 11.5 uA it is the hand
1.21 %. Linearity (inl, all 32 codes): the largest deviation from the line through codes 0 and 31 is 0.014 LSB at
typ, 27 C, 0.007 at slow, -40 C and 0.027 at fast, 85 C.

Mirror ratio error from V_DS. Every leg is cascoded, so a leg's mirror device sits at the cascode's source,
set by vcp, whatever its drain does: XP1 and XPF keep 32-38 mV over V_dsat at every point (table C), equal to
within 3 mV of each other, and the steered legs' drains sit at s or dmp. A trim leg switched from dmp to s
moves its cascode's drain by up to 171 mV (dmp - s = 125 / 54 / 3 mV at codes 0 / 16 / 30 at slow, -40 C, 149 /
64 / 2 mV at typ, 27 C, 171 / 73 / 2 mV at fast, 85 C, inl); the linearity above is what that leaves, under
0.03 LSB. The switches sit in the legs' drains above the cascodes, NMOS 1/0.13 with their gates at 1.2 V over a
node at 0.42-0.53 V; none is in a source (DR11).

## 6. The dump node

The plan asks that a trim leg's switch carry no V_SD change into the other legs: the steered-off current goes
to dmp, held near V(s) by a PMOS-input unity-gain follower (XDP1 on s, XDP2 diode-connected on dmp, XDL1/XDL2
NMOS mirror, 2.1 uA tail from the core's mirror, 15 x 15 um cap_cmim on dmp). The follower sinks the
steered-off current, 0 to 31 units (1.6 uA at code 0) from a 2.1 uA tail, so its input pair is far from balance
at low codes and dmp sits above s by up to 171 mV (section 5); the legs' cascodes make that harmless to the
step, as the linearity shows. A first version with a second gain stage (NMOS sink, Miller capacitance)
oscillated in transient at slow, -40 C with few legs on dmp (a probe of an earlier sizing, not committed); the one-stage follower does not (startup and
startup_mc transients at every point).

## 7. The outputs: direction, range and headroom

Direction: sources (PMOS, current out of the pin). In the RSD stage ('Switched currents algorithmic AD
converter', §3) the residue reaches the next cells' input as the held output of a cell, and a held si_cell
sinks its current from the node it drives (its output is -i_in, design notes of si_cell, section 1); taking
Iref/2 or Iref/4 away from that residue means pushing current into the same node, so the references source.
The node also sits low: a si_cell's input is at V(G) of the receiving cell, 0.316-0.524 V over the nine points
and 10-30 uA (si_cell design notes, table 1), and a source keeps 0.53 V or more of the 1.2 V supply for its two
devices, where an NMOS sink would have 0.17-0.32 V after the switches. Each output is its own cascoded leg of
the PMOS mirror at o, after the trim mirror and the fold.

Range: 0.316 V (the lowest V(G): fast, 85 C, 10 uA) to 0.524 V + 0.147 V = 0.671 V (the highest V(G), plus the
drop of two transmission gates in series at 10 uA, the si_cell's input switch and one more in the RSD stage: si_cell
design notes, phi2 case, 147 mV at slow, -40 C). The benches put the outputs at vmid = 0.4935 V unless they move
them (common.inc: vlo = 0.316, vhi = 0.671).

Table C (op). |V_DS| - V_dsat (PSP's vdss) in mV, at 1.2 V, outputs at mid-range.

| corner | T (C) | XP1 | XP1C | XPF | XPFC | XNS | XNSC | XNF | XNFC | XPO | XPOC | XPR1 | XPR1C | XNI1 | XNT |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | -40 | +34 | +237 | +35 | +548 | +13 | +119 | +18 | +311 | +29 | +264 | +29 | +378 | +181 | +365 |
| typ | 27 | +36 | +283 | +36 | +498 | +15 | +51 | +21 | +243 | +31 | +201 | +32 | +318 | +229 | +294 |
| typ | 85 | +37 | +326 | +37 | +455 | +17 | -12 | +25 | +188 | +35 | +138 | +36 | +267 | +277 | +232 |
| slow | -40 | +32 | +237 | +33 | +534 | +15 | +141 | +18 | +278 | +28 | +309 | +28 | +386 | +161 | +346 |
| slow | 27 | +34 | +281 | +34 | +485 | +16 | +73 | +21 | +211 | +30 | +247 | +31 | +326 | +206 | +277 |
| slow | 85 | +35 | +323 | +35 | +443 | +18 | +9 | +24 | +157 | +34 | +183 | +35 | +274 | +253 | +218 |
| fast | -40 | +35 | +235 | +36 | +562 | +10 | +99 | +16 | +345 | +28 | +219 | +29 | +370 | +203 | +384 |
| fast | 27 | +37 | +282 | +37 | +510 | +13 | +32 | +20 | +276 | +31 | +156 | +31 | +311 | +252 | +310 |
| fast | 85 | +38 | +327 | +38 | +465 | +14 | -30 | +24 | +220 | +35 | +93 | +36 | +260 | +302 | +247 |

At the top of the range the output cascode XPR1C has 0.671 - 0.4935 = 178 mV less than in the table: 82 mV is
its least (fast, 85 C), so every output leg stays saturated over the whole range at 1.2 V. The ratios bench
moves each output to both ends while the other two sit at vmid (seven cases): with the kit's mismatch over
40 samples the ratio errors of Iref/2 and Iref/4 span -0.431 to +0.422 % (mean ± 3 sigma, the worst at slow,
-40 C; sign-off) against ±0.5 %; without mismatch the worst of the seven cases is -0.013 to -0.014 % at the three
corners at 27 C (`signoff sim signoff/ref.toml ratios --samples 0` at e8042e6: Iref at vlo and vhi moves both
ratios by -0.009 and +0.014 %).

Weakness: the summing node's LV cascode. XNS, the diode's mirror device, has only 10-18 mV over V_dsat and its
cascode XNSC goes out of saturation at 85 C (-12 mV at typ, -30 mV at fast; table C): V(s) = V_GS(XNS) is
0.42-0.53 V, which has to hold V_dsat of both, and vcn (from XNCN, a strong-inversion diode) does not follow
the two across temperature. XNF and XNSC's drains then differ by a few mV, which moves the fold's ratio by a
fraction of a per cent with temperature and supply: it is inside the line row (section 8) and a 27 C trim's
drift is not measured yet (the drift row waits for the solver). A vcn that tracks V_GS(XNS) - V_dsat is for the
sizing tool's issue.

## 8. Line and supply

Line (sign-off): at the code nearest 10 uA (the benches' search), Iref at 1.32 V less Iref at 1.08 V, over
Iref at 1.2 V: 0.257 % (fast, -40 C) to 0.614 % (slow, 85 C) against ±1 %. What moves: the op-amp's systematic
offset (through XPB, the uncascoded bias copy, and XNTL's gate at vdd) and the fold's ratio (section 7).

Table E (op). Supply current by branch (uA) at the mid code, outputs at mid-range.

| corner | T (C) | core | trim | fold | outputs | op-amp | dump | bias | start-up | total |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | -40 | 9.57 | 5.69 | 4.94 | 17.28 | 0.62 | 2.03 | 2.14 | 0.31 | 42.58 |
| typ | 27 | 9.61 | 5.72 | 4.97 | 17.36 | 0.58 | 2.03 | 2.14 | 0.28 | 42.70 |
| typ | 85 | 9.61 | 5.72 | 4.97 | 17.36 | 0.55 | 2.03 | 2.14 | 0.28 | 42.67 |
| slow | -40 | 8.75 | 5.20 | 4.52 | 15.80 | 0.56 | 1.85 | 1.93 | 0.27 | 38.88 |
| slow | 27 | 8.80 | 5.23 | 4.55 | 15.90 | 0.53 | 1.86 | 1.94 | 0.25 | 39.05 |
| slow | 85 | 8.81 | 5.24 | 4.55 | 15.92 | 0.50 | 1.86 | 1.94 | 0.25 | 39.07 |
| fast | -40 | 10.58 | 6.29 | 5.47 | 19.10 | 0.69 | 2.25 | 2.40 | 0.35 | 47.13 |
| fast | 27 | 10.62 | 6.31 | 5.49 | 19.14 | 0.64 | 2.25 | 2.39 | 0.32 | 47.19 |
| fast | 85 | 10.60 | 6.30 | 5.48 | 19.11 | 0.61 | 2.24 | 2.38 | 0.31 | 47.08 |

Hand at typ, 27 C from the core's 4.81 uA: core 2 x 4.81 = 9.61; trim 113 units x 50.6 nA = 5.72; fold = I_sum
= 98 units = 4.96; outputs 3.5 x Iref = 3.5 x 4.96 = 17.36; op-amp tail 2 x 10 units = 1.01 uA as designed, but
0.58 uA flows (XNTL in series limits it); dump 40 units = 2.02; bias 4 x 10 units = 2.02 (run 2.14: XPB is not
cascoded); start-up 0.28: 42.7 uA, against 50 uA. The supply row (mid code, outputs loaded) is 38.9-47.2 uA at
the nine points (sign-off), 2.8 uA inside the limit at fast, 27 C, where the core runs 10 % high; a part trimmed
to 10 uA draws proportionally less.

## 9. Mismatch

The kit's npn13G2 mismatch is an area factor with 10 % sigma on each instance, whatever its Nx (models:
sg13g2_hbt_mod_mismatch.lib, `area=qarea`, agauss(1, 0.1)). With a single Q1 and a single QN of Nx = 8 that is 14 % on
the ratio of the diodes' saturation currents, V_T x 0.14 = 3.7 mV on Delta V_BE, a 2.4 % sigma of Iref (an
earlier sizing's probe, 24 samples, HBT mismatch alone). The core therefore uses 8 unit npn13G2 for Q1 and 64 for
QN: sigma of the ratio sqrt(0.1^2 / 8 + 0.1^2 / 64) = 3.75 %, 1.0 mV. The core's PMOS legs were 0.5/5 units
first: the two legs' mismatch made 1.2 % of Iref's sigma (probe, the legs alone), and 1/10 units (4x the
area) made 0.6 %.

untrimmed_mc (sign-off, 40 samples, mean ± 3 sigma): typ -6.11 to +4.02 %, slow -13.99 to -4.57 %, fast +3.45
to +14.42 % against ±15 %: met, with 0.58 % to spare at fast, 85 C. The spread (sigma 1.5-1.8 %) came, in the
probes of earlier sizings with mismatch on one group at a time, mostly from the HBT units (0.94 % with 8 : 64),
then the core legs (0.58 %) and the op-amp's pair (0.42 %); the systematic part is the corners' rppd (±10 % sheet
resistance) and HBT sections. ratios: section 7.

## 10. Simulator notes

- Solver: ngspice's own (Sparse), not KLU. With KLU the operating point of an earlier sizing came out in a
  state that broke Kirchhoff's current law at the dump amplifier (0.48 uA leaving a node that nothing fed:
  0.48 uA in XDL2 against 4.6 pA in XDP2), which the same deck without KLU solved properly.
- The zero-current state: the operating point can land in it. Without a nodeset the untrimmed bench's mismatch
  sample 38 at typ, 27 C did (-99.99 %); core.inc sets `.nodeset v(xref.vgp)=0.75` (the mirror gate at 0.70-0.86 V
  over the nine points), and the same deck then gives -0.43 %. The supply bench sets its figure to a failing
  value when Iref is under 5 uA, since a reference at rest draws almost nothing.
- rshunt = 1e12 and gmin = 1e-11 (signoff/ref.toml [spice]): without them operating points of the code searches
  failed ("Transient op failed, timestep too small" in the npn13G2 model, at typ, 27 C, code 14 with +5 mV, at
  slow, 27 C with +5 mV, and in 3 of the ratios bench's 360 mismatch runs). rshunt moves Iref by 28 ppm (typ,
  27 C), gmin by 0.01 % (slow, 27 C, code 16: 9.0834 uA without, 9.0843 uA with). Every analysis of a search follows `destroy all`, so one
  that fails stops the run with an error rather than leaving the previous analysis's Iref to be read.
- The HBTs' thermal nodes (npn13G2_5t's fifth pin) are at vss: no self-heating, which at 0.7 V x 0.3 uA per
  unit is negligible. With the kit's npn13G2 (self-heating on) the code search's operating points failed at
  fast, 85 C (code 4 with -5 mV, 177 s for seven operating points) and transients printed "The temperature
  limiting function received NaN"; with the thermal node at vss the same deck takes 6.5 s and gives the same
  currents as self-heating turned off by selft = 0, which differ from the kit's by 0.003 %.
- noopiter (signoff/ref.toml [spice], after e8042e6): every operating point starts with gmin stepping instead of
  a direct Newton iteration, which on this circuit fails first. A sign-off run on 6 cores took 27.3 CPU minutes
  against 36.7 at e8042e6; every operating-point figure moved by under 0.0003 % (of 10 uA), line by 0.001 %,
  while startup and startup_mc moved by up to 0.095 uA (typ, -40 C) and 0.045 uA: their searches picked a
  neighbouring code where two codes lie almost equally near 10 uA (startup then 9.896-10.050 uA, startup_mc
  9.935-10.058 uA).
- Transients: a maximum step of a 500th of the ramp, at least 200 ns (2 us for the 1 ms ramp).

## 11. The crossings

Once, outside CI (`make ref-crossings`, docs/ref/crossings.md, at 970484b): the untrimmed bench, the shortest,
at the kit's corners that the specification's three leave out.

| crossing | MOS | HBT | rppd | supply | T (C) | untrimmed (% of 10 uA) |
|---|---|---|---|---|---|---|
| hbt_wcs with res_bcs | tt | wcs | bcs | 1.2 | -40 | +10.16 |
| hbt_bcs with res_wcs | tt | bcs | wcs | 1.2 | 85 | -10.41 |
| mos_sf | sf | typ | typ | 1.2 | -40 / 85 | -1.30 / -0.96 |
| mos_fs | fs | typ | typ | 1.2 | -40 / 85 | -1.24 / -0.73 |
| fast at 1.08 V | ff | bcs | bcs | 1.08 | 85 | +8.89 |

No row breaks: every figure is inside ±15 %, and the trim's reach (a core-equivalent of 8.41-11.59 uA, section
5) covers them. The HBT and rppd crossings are as far out as the specification's corners (+10.2 and -10.4 %
against +9.4 and -9.7 %): with mismatch they would take about the same share of the ±15 % as fast and slow do.

## 12. What is open

- post_trim and drift wait for the trim solver (the issue "trim ref"); drift.sp takes the code as a parameter.
- line, startup and startup_mc run at the code nearest 10 uA from a search of the operating point in the bench,
  a stand-in for the solver's code.
- The layout (DRC, LVS, PEX, the layout faults, the test port for the core leg's current) is the next release's.
- The summing node's cascode (section 7) and the op-amp's supply sensitivity (section 8) are the first things to
  size better.
- signoff's spec check fails a configuration whose rows are all stretch; every ref row is, so the check stays open
  in signoff/pending (ref:spec:run) while each row is judged by its printed figure.
