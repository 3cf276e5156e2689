Core headroom, attempt 1
========================

Change: a 14/1.2 um quad under a 40 um Vy pair, so that the quad's V_GS and
the Vy pair's V_DSsat both fall at ss_hot.

Run: ``operate`` at ss_hot on a copy of the tree, schematic, with the triode
leakage chain of that time.

Result: the Vy pair's least V_DS − V_DSsat under full-scale data was −143 mV
against the row's 30 mV, and the dynamic range fell to 37.2 dB at ss_hot, under
the specification's 40 dB. Rejected. The analysis of why no width of the quad
or the Vy pair reaches the row is in the note on core headroom.
