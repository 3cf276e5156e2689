Sequencer hold between back-to-back range changes
=================================================

tap_ctrl raises hold before settle and drops it a guard time after settle falls, so that the correlator never adapts while the gates are being reset. A range request that arrives during a sequence is served after it.

In the first version the guard state always returned to idle and dropped hold, and the idle state raised it again on the next clock edge when a request was waiting. Between two back-to-back sequences hold therefore fell for one 6.4 ns cycle. The gap was seen in the self-checking testbench's scenario of a request made during the guard time, which at first did not count it as a failure. The gates had settled by then, but a correlator that samples hold on the same clock could take one adaptation step with the range about to move.

The guard state now checks for a waiting request itself. If the synchronised request differs from the range, it starts the next sequence with hold kept high, and only otherwise goes to idle and drops hold. The testbench now fails any fall of hold while a request that has passed the synchroniser (steady for three clock cycles) differs from the range. On the first version it counts 4 such failures, one in each scenario where a request waits at the end of a sequence, and on the present one its six scenarios give 0 failures at gate reset time constants of 0.1 and 0.3 us (`python3 rtl/bench.py`, run on the working tree above commit aba134e).

The stock OpenROAD flow's DRC of tap_ctrl runs the kit's deck with its global density rules turned off, because those rules apply to a whole chip after fill. On the 100 µm block they report 15 errors on a clean layout. No other rule is left out of the flow_violations figure.
