* the tap on the bench's sources and loads, with the wiring between its blocks
.include pins.spice
.include ../design/tubular_tap_wiring.spice
xwiring x1.tail x1.vbg x1.vgc x1.vbleed x1.ota_tail outp outn x1.vcmref x1.ibias x1.icm iref enable x1.enable_b 0 tubular_tap_wiring
