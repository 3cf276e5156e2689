* tap_ctrl in icarus, built by make rtl, between kit buffers on the tap's supply
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* 156.25 mhz control clock, reset and request, each through its source impedance
vclock clock_drive 0 pulse(0 {vdd} 0 100p 100p 3.1n 6.4n)
rclock clock_drive clock 100
cclock clock 0 5f
rreset reset_drive reset_n 1k
creset reset_n 0 5f
rrequest request_drive range_req 1k
crequest range_req 0 5f

* enable is read at the tap's own pin, which the benches drive through 200 ohm
asample [clock reset_n enable range_req] [clock_bit reset_bit enable_bit request_bit] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* d_cosim with ivlng takes the inputs, and then the outputs, in the order that tap_ctrl declares them
asequencer [clock_bit reset_bit enable_bit request_bit] [range_bit settle_bit hold_bit] tap_ctrl
.model tap_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tap_ctrl.vvp"] delay=1p

* bridges at the buffers' inputs only, so the pins see the kit cells' edges
adrive [range_bit settle_bit hold_bit] [range_cell settle_cell hold_cell] level
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xbuffer_range range_drive range_cell vdd 0 sg13g2_buf_2
xbuffer_settle settle_drive settle_cell vdd 0 sg13g2_buf_2
xbuffer_hold hold hold_cell vdd 0 sg13g2_buf_2
chold hold 0 10f
