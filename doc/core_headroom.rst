Core headroom
=============

The core stacks the tail, the Vy pair and the quad under the outputs. The
quad's source sits at Vx_cm − V_GS(quad), with Vx_cm at VDD − 0.1 V, and the
tail near 0.09 V at the slow corners. The ``operate`` bench takes V_DS − V_DSsat
of every core device sample by sample over the last 200 ns of 6 us of
full-scale data at full weight (design review case 17). The project row
``core_headroom`` asks for 30 mV.

Quad
----

The quad's margin is V_T − V_GD, and V_GD = Vx_cm + v_x/2 − (VDD − d − s/2),
where d is the output common mode's drop below VDD and s the output swing.
The quad's own V_GS drops out, so a wider or narrower quad does not move it.
The first circuit had d near 0.30 V and left the quad at −54 mV at ff_hot.
I_cm was cut by a tenth (22.5 um mirror output), so d is now 0.24 to 0.29 V
and the quad holds 37 mV at ff_hot and 53 mV at ss_hot (``operate`` on a copy
of the tree, schematic). The extra bleed current needs a wider bleed PMOS
(72/0.3 um) to keep the OTA's output high enough for the loop gain, which then
stays at 22 dB or more at the five corners. Since the core was drawn, the
bleed PMOS is 66/0.25 um, for the output's capacitance (see
the note on the drawn core).

Vy pair
-------

The Vy pair's V_DS is Vx_cm − V_GS(quad) − V_tail. At ss_hot the quad needs
about 0.69 V of V_GS, which leaves the Vy pair 0.20 V, while its V_DSsat at
the current peak is near 0.29 V. Three attempts were made, each judged with
``operate`` at ss_hot on a copy of the tree (schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Core
     - Vy pair margin at ss_hot
     - Cost
   * - 1
     - 14/1.2 quad, 40 um Vy pair
     - −143 mV
     - dynamic range 37.2 dB at ss_hot
   * - 2
     - 20/1.2 quad, 80 um Vy pair, 35 fF and then 60 fF input capacitors
     - −61 mV, −89 mV
     - none beyond the larger gate swing
   * - 3
     - 20/1.2 quad, 120 um Vy pair, 60 fF input capacitors
     - −66 mV
     - dynamic range 40.9 dB at ff_hot, under the 2 dB that extraction needs

A wider quad lowers its V_GS, but 24/1.2 um already gives 1.12 % of weight
linearity at ss_cold. Vx_cm can rise by at most 25 mV before the weight's
positive peak passes the supply, and the tail cannot fall below about 70 mV
without losing its current. The row would need about 120 mV more at ss_hot,
which none of these levers gives. The circuit keeps attempt 2 with 60 fF
capacitors. At ss_hot the Vy pair works partly in triode, which shows as
THD in the high range of −35.7 dBc against the specification's −34 dBc, and
the weight linearity (0.09 %) and dynamic range (43.3 dB) hold there. The
row stands in the pending list with its best figures.

On the first drawn core (the clean-clone CI run of commit a751ad3, core
extracted), the row gave −73.4 mV at ss_hot and 23.0 mV at ss_cold, both the
Vy pair's, and 42.9 mV at ff_hot, 88.7 mV at tt and 109.1 mV at ff_cold. The gates' wiring lowers the gate swing, so THD in the
high range is −38.5 dBc at ss_hot there, and the weight linearity (0.18 %) and
dynamic range (41.8 dB) still hold.

On the present circuit the VBG replica's drain sits a diode drop below VBG,
so the replica runs near the Vy pair's V_DS (design review case 20). That
removed the drain-induced barrier lowering that had held the tail low, and the
tail now stands 10 to 15 mV higher, which the Vy pair gives up. The sign-off
run that the README names gives −96.2 mV at ss_hot and 2.49 mV at ss_cold, both the Vy pair's, and 41.8 mV at ff_hot, 77.5 mV at tt and 107 mV at ff_cold (core extracted). THD in the high range is
−37.07 dBc at ss_hot, and weight linearity and dynamic range hold there.
The row stands in the pending list as out of reach, with the three attempts
above as its records (``doc/records/``).

Dynamic range
-------------

Most of the output noise is the gates' kT/C. The gate node has a resistor to
VBG and its capacitance, so its noise voltage is kT/C whatever the element,
and almost all of it lies above the 1 kHz start of the integration. The data
reach the gate through the fraction α = C_in/C_gate of the input capacitors,
so the dynamic range from this source goes as C_in/√C_gate. The 30 fF C_gc of
the first circuit only added to C_gate and was removed, and C_a and C_b were
raised from 35 to 60 fF, which gave about 3.5 dB at ss_hot.

At the crossings
----------------

``make crossings`` runs ``operate`` at the seven crossings as well (see the
note on crossings). On the present circuit (commit f278007, core extracted)
the row is missed by the Vy pair at ss 1.08 V 105 °C with best-case passives
(−62.5 mV) and at ff 1.08 V 105 °C with best-case passives (−32.4 mV), and by
the quad at ff 1.32 V 105 °C with worst-case passives (−18.5 mV). THD, weight
linearity and dynamic range hold at all three.

The earlier run on the circuit of commit 43241a6, with the core extracted,
missed the row at two of six crossings: by the Vy pair at ff 1.08 V 105 °C with best-case passives
(−10.3 mV), for the reason above, and by the quad at ff 1.32 V 105 °C with
worst-case passives (−17.0 mV), where the worst-case load resistors set the
output common mode 0.318 V below the supply and give the largest swing,
while the fast hot quad has the lowest V_T. The cut in I_cm above is the one
change made for the quad; making the output common mode track the quad's V_T
(design review case 15) is the fix left for it. THD, weight linearity and
dynamic range hold at both crossings.
