Leakage element
===============

Each gate takes its DC level from VBG through a chain of six PMOS in series,
0.15/12 um each, with their gates at 0 V and their n-well at VBG. The chain
sits in triode with V_SG near VBG, so it behaves as a resistor of a few
hundred megaohms whose current is close to odd in the gate's swing. Together
with the 0.19 pF on each gate it sets the low-frequency corner of the data
path, 36 to 92 kHz over the corners (``lf``, schematic).

Two earlier elements failed. The plan's leakage NMOS, biased from a replica at
VLK, needed VLK above the supply at ss_cold. Its replacement, a 0.15/1 um PMOS
with its well at VBG and its gate at a replica level VLK, conducted like a
diode, I_set·(e^(v/U_T) − 1). Under full-scale data its mean current is zero
only when the gate's mean sits U_T·ln I0(A/U_T) below VBG, so after 10 us of
data the gates' common mode stood 20 to 31 mV below VBG and pulled the tail
with it (design review case 14). A back-to-back pair of cut-off PMOS does not
rectify, but it cannot carry the Vy pair's gate current of about 90 pA and left
the gates 288 mV low at ff_hot. The triode chain carries that current with
about 3 mV of drop.

The chain removes VLK and its replica from the bias generator. The
``operate`` bench runs 6 us of full-scale 100 MHz data at full weight in each
range, with ``settle`` low from the start, and prints the gates' common mode
from VBG over the last 200 ns. Row ``gate_cm_after_data`` (within 10 mV) holds
at every corner with −2.3 to −3.1 mV (schematic).

The element departs from the plan's "cut-off MOS leakage path". Its thermal
noise is the gate's kT/C and does not depend on the element, so the noise
budget is set by the gate capacitance (see the note on core headroom).
