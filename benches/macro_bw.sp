tubular-tap macro bandwidth from vy to the differential output, both ranges
.include ../design/tubular_tap.spice
.include pins.spice
.include bw_sweep.spice
.end
