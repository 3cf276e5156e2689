.subckt load vdd outp outn vbleed

* load resistors
* the bulk pin is vdd because the resistors sit over an nwell tied to vdd, as the block has no vss
xrl_p outp vdd vdd rppd w=2u l=4u ; 552 ohm at tt, two squares plus heads
xrl_n outn vdd vdd rppd w=2u l=4u ; as xrl_p

* bleed sources
xmb_p outp vbleed vdd vdd sg13_lv_pmos w=66u l=0.25u ng=8 ; w/l 264 gives a low v_sg at up to 0.3 ma, which lifts the ota drains out of triode and keeps 21 db of loop gain at ff, 1.08 v, 105 c; l 0.25 rather than 0.3 trims the output capacitance for the bandwidth
xmb_n outn vbleed vdd vdd sg13_lv_pmos w=66u l=0.25u ng=8 ; as xmb_p


.ends load
