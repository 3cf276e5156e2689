Leakage element
===============

Each quasi-floating gate takes its DC level from VBG through a cut-off MOS
leakage path: two PMOS of 0.3/1 um in anti-series, one from the gate and one
from VBG, with their sources and their n-wells joined at a midpoint. Their gates
sit a fixed V_SG below the midpoint, below the threshold, so both work in weak
inversion. The V_SG is the V_GS of an NMOS source follower (0.3/2 um) whose gate
is the midpoint and whose source drives the devices' gates. A 0.5/8 um output
of the tail mirror (0.5/13 um in the runs of this note, before the mirror's
units were widened) sinks about 0.1 uA from it, so the devices' current follows
that bias current. The follower's threshold, raised by its body effect, moves
with the PMOS threshold over the corners, and each device carries 6.5 to 11.8 nA
at the five corners (operating point on the schematic, read from a copy of the
device driven by the midpoint's and gates' voltages, ngspice run directly
outside the project's benches).

Operation
---------

For a slow voltage v across the element the current is I_x·tanh(v/2U_T), which
is odd in v. The element carries the Vy pair's gate current (at most about
23 pA, at ff_hot) with a drop of about 0.2 mV, and it saturates at I_x, two
decades above that current. Its conductance and the gate's 0.23 pF set the
low-frequency corner of the data path, 68 to 85 kHz over the five corners
(``lf`` on the schematic of the circuit of commit b2575d2) and 55 to 69 kHz
with the core extracted (the sign-off run that the README names).

The data swing at the gate is fast against the devices' own time constant, so
the midpoint cannot follow it through the devices. If the midpoint and the
devices' gates stood still, the device next to the gate would see the whole
swing as an exponential, I_x·(e^(v/U_T) − 1), and the gate's mean would fall by
U_T·ln I0(A/U_T) for a swing of amplitude A, about 20 mV at the full-scale gate
swing of about 60 mV. The earlier elements did this (design review cases 14
and 18).

The element is therefore bootstrapped. A 20 fF MIM from the gate to the
midpoint against a 10 fF MIM from the midpoint to VBG, the wells and the wiring
makes the midpoint follow about half of the gate's swing. The follower carries
the midpoint's swing to the devices' gates up to tens of megahertz, and a 10 fF
MIM from the midpoint to the gates carries it above. Each device then sees
half of the swing between its terminals, with its gate and well moving with
its source, so the currents of the two half-cycles balance at every frequency
of the data. The follower draws nothing from the midpoint, so the element
keeps no DC current of its own.

Magic does not extract the n-well's capacitance to the substrate, and the
schematic has none. The capacitor ratio is centred for about 5 fF of well
capacitance on each midpoint (two wells of about 2.6 um² each in the drawing).
Against the extracted core, which has no well capacitance, the element is then
slightly over-bootstrapped and the gates sit a few millivolts above VBG under
data.

Figures
-------

Full-scale high-range data with ``settle`` low from the start, gates' common
mode from VBG (schematic):

.. list-table::
   :header-rows: 1

   * - Data
     - tt
     - ss_cold
     - ff_hot
   * - 100 MHz, 14 us, no well capacitance
     - +3.6 mV
     - +4.8 mV
     - +2.3 mV
   * - 10 MHz, 14 us, no well capacitance
     - +1.9 mV
     - +2.5 mV
     - +1.0 mV
   * - 100 MHz, 14 us, 5 fF on each midpoint
     - +0.6 mV
     - +0.9 mV
     - +0.2 mV
   * - 10 MHz, 14 us, 5 fF on each midpoint
     - −0.9 mV
     - −1.0 mV
     - −0.8 mV

These runs used a deck like ``tone`` in a copy of the tree, with the well
capacitance added as a ``cparasitic`` on each midpoint in the second pair of
rows. The project rows ``gate_cm_after_data`` (``operate``, 100 MHz, both
ranges) and ``gate_cm_slow_data`` (``tone``, 3 and 10 MHz, high range) hold
the element to ±10 mV at every corner, and their drift rows show that the
figures are settled.

Earlier elements
----------------

The plan's leakage NMOS, biased from a replica at VLK, needed VLK above the
supply at ss_cold. A single 0.15/1 um PMOS with its well at VBG and its gate at
a replica level conducted like a diode and rectified the data (case 14). A
back-to-back pair of PMOS at V_SG = 0 could not carry the Vy pair's gate
current at ff_hot and left the gates 288 mV low. A chain of six PMOS in triode
(0.15/12 um, gates at 0 V, wells at VBG) carried the current and rectified
little, but its channel was inverted, so it was not a cut-off path, and its
gates' common mode still sank by 2.3 mV after 18 us of high-range data
(case 18).

The first bootstrapped element took its gates' V_SG from a diode-connected
replica of eight units on VBG and fed the gates through a 0.15/4 um NMOS with
its gate on VBG. That feed conducted 0.5 to 1.7 uS, so below about 30 MHz the
gates stopped following the midpoint, and full-scale data at 10 MHz left the
gates 12 to 16 mV below VBG (the review of this element, see the design
review). A cut-off feed at V_SG = 0 was tried next. It was too weak at ss_cold,
where the devices' own gate current set the gates' level, and the operating
point left the gates 177 mV low. The follower replaced both.
