# ref: requirements carried into the design

The reference (the sub-1 V Banba current reference with its 5-bit trim) is drawn in blocks/ref/ and measured on
its schematic (signoff/ref.toml); its design notes are docs/ref/design-notes.md. The plan's description of it is
the project architecture, §2.2. The second review of the plan added three rules, which its design, benches and
solver must follow; each has its row in doc/design_review.rst (R2-1, R2-3, R2-5), which names the runs that
show the built block holding it.

1. **Start-up drives until the diodes conduct** (second review, case 1; R2-1 in doc/design_review.rst). A Banba core also rests with its
   diodes off: start-up that only lifts both nodes until current flows can release at about 3.7 uA,
   where the op-amp's own offset decides. The start-up must keep driving until the diode currents
   themselves are established (sense a diode's current, not the branch current). The startup bench runs
   with mismatch samples, with the op-amp's offset of both signs, and with a slow supply ramp as well as
   the 10 us one.
2. **Trim the summed current, sized at the worst corner** (case 3; R2-3). A trim on the PTAT part alone can't
   hold the drift row and can't reach 10 uA when cold at slow corner with high resistors (Iref ends near
   -4 %). The trim acts on the summed current in one common mirror ahead of all three outputs; span and
   step are sized at the highest core current (the gain G from 1/(1 + s) to 1/(1 - s), 0.870 to 1.176, for
   an untrimmed spread s of 15 %; a step that leaves half a step plus the solver's 0.33 % within 1 %: DR10,
   which replaced the review's first +-16 % and 1.05 %), and the trim solver's model I(code) follows that circuit (the sign of its slope a constant of the
   circuit, magnitudes fitted >= 0, DR5).
3. **The outputs have a stated voltage range** (case 5; R2-5). Each output (Iref, Iref/2, Iref/4) feeds a
   si_cell input, which moves with the signal and the corner: the output voltage range is the si_cell's
   whole input range plus its switch drops (from the si_cell design notes: V(X) over all nine points and
   10-30 uA). The ratios and post_trim benches run at both ends of that range, moving each output
   separately; cascoded output legs are expected.
