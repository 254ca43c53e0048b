Design review: second review of the plan
=========================================

Cases from the second review of the plan (read from the plan and the specification, nothing simulated
by the reviewer). Each was checked here with the shortest simulation that shows it, where its block is
built; the result and what was done stand under it. The project's table of the first review's findings
(DR1-DR9) is docs/review.md.

Figures come from ``sh blocks/si_cell/probes/second_review.sh`` (schematic netlist, 2026-12-22) unless a
line names another run.

1. Start-up can release with the Banba core's diodes off
--------------------------------------------------------
Held for the plan, by reading: a start-up that releases once current flows can leave the core near
3.7 uA with the diodes off, decided by the op-amp's offset. The reference is not built, so nothing was
simulated. The rule (start-up drives until the diodes conduct; startup bench with mismatch, both offset
signs and a slow ramp) is in docs/ref/requirements.md; the block is pending as ``plan:cell:ref``.
**Not built yet.**

2. The held cell is never loaded by the next cell
-------------------------------------------------
Held. With a 0.5 V source in place of the next cell, the gain error of the held output reads smaller:
-0.61 % against -0.87 % with a second si_cell as load (fast, 85 C), -0.13 % against -0.18 % (typ,
27 C), -0.07 % against -0.13 % (slow, -40 C); at fast 85 C the +10 uA output is 54 nA lower with the
cell load. The offset, droop and supply benches were built with a second si_cell that samples in phi2
as the load (blocks/si_cell/benches/common.inc), so their rows are judged with it. The phi2 headroom
case (the held cell's X at the next cell's lowest V(G)) is in the design notes' operating-point
section. The transfer bench (rows nonlinearity and gain, blocks/si_cell/benches/transfer.sp) uses the
same load. **Fixed: every si_cell bench reads the held output into a second si_cell.**

3. A trim on the PTAT part alone misses the drift row and 10 uA when cold
-------------------------------------------------------------------------
Held for the plan, by the arithmetic of the case (both terms scale with the resistor spread, a PTAT-only
code tilts the temperature coefficient). Not simulated: the reference is not built. The rule (trim the
summed current in one common mirror, span and step sized at the worst corner, solver model to match) is
in docs/ref/requirements.md. **Not built yet.**

4. The settling bench tests only the faster step
------------------------------------------------
Held. The memory current settles to 10 nA more slowly after the +10 to -10 uA step than after the
-10 to +10 uA step: 217 against 196 ns (typ 27 C), 215 against 190 ns (slow -40 C), 220 against 204 ns
(fast 85 C). Both are inside the 400 ns limit on the schematic; most of the time is the Miller
amplifier's turn-off at 160 ns and the recovery after it. The settle bench (blocks/si_cell/benches/settle.sp)
runs both steps in one run and prints the slower (docs/si_cell/datasheet.md gives each point's figure).
**Fixed.**

5. The reference outputs have no stated voltage range
-----------------------------------------------------
Held for the plan, by reading: a ratio bench that holds all three outputs at one voltage hides the
output conductance error against the 0.5 % ratio limit. Not simulated: the reference is not built. The
rule (output range = the si_cell's input range plus switch drops; ratios and post_trim at both ends,
each output moved separately) is in docs/ref/requirements.md. **Not built yet.**
