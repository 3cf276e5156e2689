Sequencer hold between back-to-back range changes
=================================================

tap_ctrl raises hold before settle and drops it a guard time after settle falls, so that the correlator never adapts while the gates are being reset. A range request that arrives during a sequence is served after it.

In the first version the guard state always returned to idle and dropped hold, and the idle state raised it again on the next clock edge when a request was waiting. Between two back-to-back sequences hold therefore fell for one 6.4 ns cycle. The gap was seen in the self-checking testbench's scenario of a request made during the guard time, which at first did not count it as a failure. The gates had settled by then, but a correlator that samples hold on the same clock could take one adaptation step with the range about to move.

The guard state now checks for a waiting request itself. If the synchronised request differs from the range, it starts the next sequence with hold kept high, and only otherwise goes to idle and drops hold. The testbench now fails any fall of hold while a request that has passed the synchroniser (steady for three clock cycles) differs from the range. On the first version it counts 4 such failures, one in each scenario where a request waits at the end of a sequence, and on the present one its six scenarios give 0 failures at gate reset time constants of 0.1 and 0.3 us (`python3 rtl/bench.py`, run on the working tree above commit aba134e).

The stock OpenROAD flow's DRC of tap_ctrl runs the kit's deck with its global density rules turned off, because those rules apply to a whole chip after fill. On the 100 µm block they report 15 errors on a clean layout. No other rule is left out of the flow_violations figure.

Enable
------

The tap is powered down while its enable pin is low. tap_ctrl takes the same signal on its enable input, declared after rst_n, in the way it takes rst_n. A low enable is acted on at once, without the clock, and its rise is released through a two-stage synchroniser.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - enable
     - input
     - CMOS level, 1 powers the tap up, from any clock domain, no minimum low time

A low enable or a low rst_n clears the two flops of the enable synchroniser asynchronously, and the synchroniser's output clears the sequence asynchronously. Settle and hold therefore go high and the state is held at STARTUP with its count cleared as soon as enable falls, so the gates are held at vbg and the correlator is frozen while the analog blocks power down. This holds for a low pulse between two clock edges and for a disable with clk stopped. In the routed block settle and hold rise 1.82 ns after enable falls at the slow corner and 0.76 ns after it at the fast corner, with the 10 fF load of the constraints (OpenSTA with its preset and clear arcs enabled). Settle and hold rise together, without the lead of hold that a range change has, because the tap's output is not used while it is powered down.

Range and the pending target are cleared by rst_n alone, so range keeps its value through a disable. Range moves only on the last clock edge of LEAD, where settle and hold are already high. A disable that lands on that edge can leave either the old or the new range. Both are safe, because the guard state compares the request with the range that was kept once the start-up ends.

When enable rises, the synchroniser releases the sequence on the second clock edge. Settle is then held for STARTUP_CYCLES and released, and hold falls after the guard time, exactly as after a reset. The start-up needs the clock, so clk must run after enable rises, and a low pulse of any length forces a full start-up. A range request made while the tap is disabled, or during the start-up that follows, is served when the start-up ends, with hold kept high into its sequence. After a reset the enable synchroniser is released on the same edge as the reset synchroniser, and settle is released about 2.31 µs after the release of rst_n.

In the first version enable passed through the synchroniser as range_req does, and the sequence acted on it on the third clock edge, 12.8 to 19.2 ns after enable fell. The analog blocks had begun to power down by then, a low pulse between two clock edges was not seen at all, and a disable with clk stopped left settle low.

In the whole-circuit bench the d_cosim instance takes the inputs in the order that tap_ctrl declares them (clk, rst_n, enable, range_req) and reads enable at the tap's enable pin.

The self-checking testbench lowers enable for 300 cycles, across one clock edge, and for 4.5 ns between two clock edges in each of the six states. It lowers it twice with clk stopped, in IDLE with enable back high before the clock restarts and in GUARD with the clock restarted while enable is low. It also makes a request while the tap is disabled, makes and withdraws another before enable rises, and makes one during the start-up after enable. It counts a failure when settle or hold is not high 1 ps after enable falls, when either falls or range moves while enable is low, for a start-up shorter than 2.3 µs or longer than 2.34 µs from the rise of enable or rst_n (or from the restart of the clock if enable rose while it was stopped), and for each state that did not take both a disable across a clock edge and a pulse between two edges. Its 29 scenarios give 0 failures and the reset test gives 0 unknown outputs (``python3 rtl/bench.py``, run on the working tree above commit a80818f). The same testbench counts 30 failures on the tap_ctrl of commit a80818f, which synchronised the fall of enable.
