Core headroom, attempt 2
========================

Change: a 20/1.2 um quad under an 80 um Vy pair, first with 35 fF and then with
60 fF input capacitors.

Run: ``operate`` at ss_hot on a copy of the tree, schematic, with the triode
leakage chain of that time.

Result: the Vy pair's least V_DS − V_DSsat was −61 mV with 35 fF and −89 mV
with 60 fF, against the row's 30 mV. The larger capacitors raise the gate swing,
and with it the dynamic range, by about 3.5 dB. Kept with 60 fF, as the best
balance of THD, weight linearity and dynamic range. The present circuit still
uses these sizes.
