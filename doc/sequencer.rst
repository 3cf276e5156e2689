Sequencer hold between back-to-back range changes
=================================================

tap_ctrl raises hold before settle and drops it a guard time after settle falls, so that the correlator never adapts while the gates are being reset. A range request that arrives during a sequence is served after it.

In the first version the guard state always returned to idle and dropped hold, and the idle state raised it again on the next clock edge when a request was waiting. Between two back-to-back sequences hold therefore fell for one 6.4 ns cycle. The gap was seen in the self-checking testbench's scenario of a request made during the guard time, which at first did not count it as a failure. The gates had settled by then, but a correlator that samples hold on the same clock could take one adaptation step with the range about to move.

The guard state now checks for a waiting request itself. If the synchronised request differs from the range, it starts the next sequence with hold kept high, and only otherwise goes to idle and drops hold. The testbench now fails any fall of hold while a request that has passed the synchroniser (steady for three clock cycles) differs from the range. On the first version it counts 4 such failures, one in each scenario where a request waits at the end of a sequence, and on the present one its six scenarios give 0 failures at gate reset time constants of 0.1 and 0.3 us (`python3 rtl/bench.py`, run on the working tree above commit aba134e).

The stock OpenROAD flow's DRC of tap_ctrl runs the kit's deck with its global density rules turned off, because those rules apply to a whole chip after fill. On the 100 µm block they report 15 errors on a clean layout. No other rule is left out of the flow_violations figure.

Enable
------

The tap is powered down while its enable pin is low. tap_ctrl takes the same signal on its enable input, declared after rst_n, and passes it through a two-stage synchroniser that reset clears, as it does range_req. The sequence therefore acts on enable on the third clock edge after it moves.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - enable
     - input
     - CMOS level, 1 powers the tap up, from any clock domain

While the synchronised enable is low, settle and hold are high and the state is held at STARTUP with its count cleared, so the gates are held at vbg and the correlator is frozen. Range keeps its value. When enable rises, settle is held for STARTUP_CYCLES and released, and hold falls after the guard time, exactly as after a reset. A range request made while the tap is disabled, or during the start-up that follows, is served when the start-up ends, with hold kept high into its sequence.

A disable overrides every state, including the last LEAD cycle, so range never moves while enable is low. Settle and hold rise on the same edge, without the lead of hold that a range change has, because the tap's output is not used while it is powered down. Because reset clears the enable synchroniser, settle is released two cycles later after a reset than it would be without enable (about 2.33 µs after the release of rst_n).

In the whole-circuit bench the d_cosim instance takes the inputs in the order that tap_ctrl declares them (clk, rst_n, enable, range_req) and reads enable at the tap's enable pin.

The self-checking testbench lowers enable for 300 cycles and for one cycle in each of the six states, makes a request while the tap is disabled, makes and withdraws another before enable rises, and makes one during the start-up after enable. It counts a failure for every cycle in which the synchroniser has passed a low enable and settle or hold is low or range moves, for a start-up shorter than 2.3 µs or longer than 2.34 µs from the rise of enable or rst_n, and for each state that enable did not fall or rise in. Its 21 scenarios give 0 failures and the reset test gives 0 unknown outputs (``python3 rtl/bench.py``, run on the working tree above commit baf3574).
