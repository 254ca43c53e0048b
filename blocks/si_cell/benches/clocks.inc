* clocks of the si_cell benches: the 1 MHz non-overlapping phases of two cells, a (phi1 pairs) and b (phi2
* pairs), from ideal sources (bench only). Included by common.inc and by the pattern bench.
*
* Parameters a bench may change (.param before the include, or alterparam):
*   adv          the advance of each cell's sampling phase: S1 (phi1a) opens adv before the input switch
*                (phi1) does, so the input switch's charge lands on X while G is already held (5 ns;
*                docs/si_cell/design-notes.md, section 5, states it from a run)
*   sk_a sk_1 sk_2
*                skew of the complement of each pair of the cell under test: phi1ab against phi1a,
*                phi1b against phi1, phi2b against phi2; a positive skew delays the complement's edges
*                (0 here; the offset_skew bench sets +-0.5 ns, one pair at a time)
.param adv=5n sk_a=0 sk_1=0 sk_2=0
* The period and the edges, from which every source below and every instant of a bench is written: each
* bench's read windows, its input steps, the instants of its rail steps and its transient's length, never as a
* written time (tests/test_bench_presets.py holds it):
*   per      the clock period (1 us)
*   tedge    each edge's rise or fall time (1 ns)
* and the phase plan, as fractions of the period (hoard_bias/si_cell.py, class Timing: 0.479 T to phi1's fall,
* the Miller amplifier on from 0.01 T to 0.16 T, with 1 ns edges and the 5 ns advance), so that a bench run at
* another period (per) or with other edges (tedge) keeps the same plan:
*   t1f      phi1 starts to fall, 0.479 per (479 ns into each period): the input switch of xdut opens
*   t2r t2f  phi2 starts to rise, per/2 (500 ns), and to fall, 0.98 per (980 ns): xdut's output switch closes
*            and opens
*   tmil wmil  the Miller amplifier's enable starts tmil, 0.01 per (10 ns), into each sampling phase and lasts
*            wmil, 0.15 per (150 ns)
* Each is written as its time at 1 us scaled by per / 1 us, which is exactly 1 at 1 us: so at 1 MHz each is, to
* the last bit, the number that was written here before (ngspice reads 500n as 1.06e-22 s more than per/2, and
* a read or a step that moves by a rounding moves ngspice's time points).
.param per=1u tedge=1n
.param t1f={479n*(per/1u)} t2r={500n*(per/1u)} t2f={980n*(per/1u)} tmil={10n*(per/1u)} wmil={150n*(per/1u)}
* the same, for the benches' control scripts (their read windows, guards and transients' lengths)
.csparam per={per}
.csparam tedge={tedge}
.csparam t1f={t1f}
.csparam t2r={t2r}
.csparam t2f={t2f}
.csparam adv={adv}
* phases at 1 us and 1 ns edges: a = sampling of xdut (phi1 pairs), b = sampling of xload (phi2 pairs).
*   ph1  high 0-479 ns of each period, falls 479-480 ns; ph1b its complement (input switch of xdut)
*   ph1a high 0-474 ns, falls 474-475 ns (adv = 5 ns before ph1); ph1ab its complement (S1 and S1d of xdut)
*   ph2  high 501-980 ns; ph2b its complement (output switch of xdut, input switch of xload)
*   ph2a high 501-975 ns (adv before ph2 falls); ph2ab its complement (S1 and S1d of xload)
*   pmab, pmbb: the Miller amplifiers' enables, active low: low 10-160 ns into each cell's sampling phase
* Every ph2 phase also starts in its sampling state for the first 5 ns, at any period (an added source, vph2i
* and its likes, cancels the pulse there): at the operating point both cells sample, so no memory gate floats.
* With xload's G floating (S1 off) the operating point at reltol = 1e-5 failed in every DC method and fell
* back to ngspice's transient op, which failed outright in one mismatch sample.
vph1 ph1 0 pulse({vdd} 0 {t1f} {tedge} {tedge} {per - t1f - 2*tedge} {per})
vph1b ph1b 0 pulse(0 {vdd} {t1f + sk_1} {tedge} {tedge} {per - t1f - 2*tedge} {per})
vph1a ph1a 0 pulse({vdd} 0 {t1f - adv} {tedge} {tedge} {per - t1f - 2*tedge + adv} {per})
vph1ab ph1ab 0 pulse(0 {vdd} {t1f - adv + sk_a} {tedge} {tedge} {per - t1f - 2*tedge + adv} {per})
vph2 ph2 ph2i pulse(0 {vdd} {t2r} {tedge} {tedge} {t2f - t2r - tedge} {per})
vph2i ph2i 0 pwl(0 {vdd} 5n {vdd} 6n 0)
vph2b ph2b ph2bi pulse({vdd} 0 {t2r + sk_2} {tedge} {tedge} {t2f - t2r - tedge} {per})
vph2bi ph2bi 0 pwl(0 {-vdd} 5n {-vdd} 6n 0)
vph2a ph2a ph2ai pulse(0 {vdd} {t2r} {tedge} {tedge} {t2f - t2r - tedge - adv} {per})
vph2ai ph2ai 0 pwl(0 {vdd} 5n {vdd} 6n 0)
vph2ab ph2ab ph2abi pulse({vdd} 0 {t2r} {tedge} {tedge} {t2f - t2r - tedge - adv} {per})
vph2abi ph2abi 0 pwl(0 {-vdd} 5n {-vdd} 6n 0)
vpma pmab 0 pulse({vdd} 0 {tmil} {tedge} {tedge} {wmil} {per})
vpmb pmbb 0 pulse({vdd} 0 {t2r + tmil} {tedge} {tedge} {wmil} {per})
