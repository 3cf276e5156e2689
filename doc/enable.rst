Power-down
==========

The enable pin powers the tap down. Every current of the tap comes from the
tail mirror's gate line, so one NMOS switch that takes iref to vss while
enable is low turns off the tail, the CMFB's OTA tail, the bias generator's
ibias and icm, and the core's leakage-element sinks, whose gates hang on the
same line. The reference current keeps flowing into the iref pin and leaves
through that switch at vss, about 17 mV above it at tt. The other switches
hold the bias lines that would otherwise float once their currents stop.

.. list-table::
   :header-rows: 1

   * - Switch
     - Block
     - While enable is low
     - Size, and why
   * - xoff (NMOS, gate enable_b)
     - tail mirror
     - iref at vss, every mirror output off
     - 2/0.13 µm, about 0.3 kΩ, so 50 µA leaves 15 to 25 mV on the gate line
   * - xoff_ibias (PMOS, gate enable)
     - bias generator
     - the PMOS mirror's gate at vdd, so the VBG replica's current stops
     - 1/0.13 µm, a small load on a 16 µA line
   * - xoff_vbg (NMOS, gate enable_b)
     - bias generator
     - vbg, and with it the gates' reset level, at vss
     - 1/0.13 µm, empties the 2 pF of xc_vbg in nanoseconds
   * - xon_gc (PMOS in series, gate enable_b)
     - bias generator
     - the VGC divider open at its vdd end, VGC at vss through the string
     - 10/0.13 µm in two fingers, about 0.2 kΩ against 120 kΩ, so VGC is
       0.2 % low while enabled
   * - xoff (PMOS, gate enable)
     - CMFB
     - vbleed at vdd, so the bleed PMOS are off
     - 0.5/0.13 µm, a few fF beside the 150 fF of xcc

The bias generator's inverter makes enable_b for the tail mirror and its own
switches. The outputs rest at vdd through R_L, since neither the quad nor the
bleed sources carry current. tap_ctrl holds settle high while enable is low,
so the reset PMOS join each gate to vbg; with vbg at vss they discharge the
gates only in weak inversion, and the gates rest a little above vss (about
0.14 V at tt at the operating point with enable low, which they reach only
long after enable falls).

While disabled, the tap draws what its off devices leak. At 105 °C most of
it flows through the tail mirror's outputs, whose gates sit at the switch's
15 to 25 mV rather than at vss.

Wake
----

When enable rises, the bias lines are back within a few hundred nanoseconds,
and tap_ctrl holds settle for its start-up of 2.304 µs. The reset PMOS bring
the gates to within a few microvolts of vbg in that time. Releasing settle
then kicks both gates up by 4.4 to 7.5 mV, the channel charge of the long reset
PMOS (0.15/3.8 µm) as they turn off. The kick is common mode and decays with
the gates' low-frequency time constant (2 to 3.5 µs), so the gates are within
2 mV of vbg 1.5 to 2.4 µs after the release. The same kick follows every
release of settle, after power-up and after a range change as well, and the
startup row, which reads the gates at the instant of release, does not see it.

With data running through a wake, the release also stores the reset's
low-passed copy of the data on the gates, about α·V_y/(2π·f·τ_reset), which
is ten times larger at 10 MHz than at the 100 MHz of the release rows. The
wake_data bench compares the woken tap with a second tap on the same data that
stays on, so this offset counts against the 10 % band until it decays.

Benches
-------

``standby`` runs the tap with enable low for 2 µs from its operating point
and reads the current into the vdd pin, which excludes the reference's own
current, then runs again with enable high for the same pin's current. It also
prints each bias line's distance from the rail its switch holds it at.

ngspice finds the operating point with enable low only through its
transient fallback, since the gates, the tail and the leakage elements' nodes
are then held by off devices alone, and signoff notes it for the three
benches. Each starts from that point and runs for microseconds before it reads
a figure; a true DC solution of the disabled tap is not computed.

``wake`` and ``wake_data`` start with enable low and tap_ctrl out of reset,
raise enable at 0.3 µs and run through tap_ctrl in d_cosim. They are two decks
because d_cosim does not start again after an ngspice ``reset``: a second
transient in the same deck found no co-simulator inputs. ``wake`` has no data
and judges each gate against vbg to the end of a 7 µs record, so the release's
kick counts. ``wake_data`` has full-scale 10 MHz data at full weight and judges
the output's difference from the reference tap, DC included, against 10 % of
the reference's amplitude.

The whole-circuit tap bench drops enable for 0.2 µs while the range moves,
after the low-range weights, so the high-range weights are measured after a
power cycle. Put there, the cycle lengthens the bench by 0.48 µs; taken after
the high-range weights, it would have needed a start-up and another set of
weights, about 2.5 µs more.

Figures
-------

In the sign-off run of the clean-clone CI run of commit ea7b3a8, every block
extracted: the current into vdd with enable low is 0.229 µA at tt and at most
0.333 % of the enabled current (5.94 µA at ff_hot); the bias lines are at most
24.6 mV from their rails (iref at ss_hot); settle is released 2.31 µs after
enable rises, the gates are held within 0.3 mV of vbg until then and kicked by
4.4 to 7.5 mV at the release, and they are within 2 mV of vbg 3.84 to 4.66 µs
after enable; under 10 MHz data the woken tap's output differs from that of a
tap that stayed on by 4.1 to 8.5 % of the amplitude just after the release,
and is within 10 % of it 2.31 to 2.41 µs after enable. The planted fault that
leaves the VGC divider's old link to vdd beside its switch draws 10.4 µA with
enable low at tt and is caught by disabled_current_tt in the same run.

Faults met
----------

The first wake measure read the gates only at the release and missed the
kick that follows it; on the drawn tap the gates were within 2 mV at the
release and 6 mV off just after it. The measure now judges them to the end of
the record.

The first wake_data measure took the output's envelope over a period, which
hardly sees a DC offset, and took the settled value from the end of the same
record, so a wake that left the gain wrong to the end would have passed
(design review, case 38). The bench now carries a reference tap.

The first version of the planted fault, which leaves the VGC divider's old
link to vdd in the drawing beside the new switch, drew the link to a vdd line
that no longer reached it, so the extracted divider still went through the
switch and the fault changed nothing (0.229 µA with and without it). The patch
now runs the vdd line up to the link, and the disabled current at tt is then
10.4 µA.
