Core headroom, attempt 3
========================

Change: a 20/1.2 um quad under a 120 um Vy pair with 60 fF input capacitors, to
lower the Vy pair's V_DSsat at its current peak.

Run: ``operate`` at ss_hot on a copy of the tree, schematic, with the triode
leakage chain of that time.

Result: −66 mV at ss_hot, and the dynamic range fell to 40.9 dB at ff_hot, too
close to 40 dB for the loss that extraction brings. Rejected. A folded data
stage, proposed in the review of the landed tap, was worked on the budget
instead: its sinks must carry the Vy pair's whole current, so the core would
draw about 2.8 times the Vy tail and lose k or the output pole by that factor
within 2.0 mA (see the design review).
