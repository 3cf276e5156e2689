tubular-tap loads: output common mode and bleed current after settle is released
.include ../../design/tubular_tap.spice
.include ../fixture.spice
.include ../shadows.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 0
vsettle settle_drive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)

vyps yps 0 {vdd-0.3}
vyns yns 0 {vdd-0.3}
vxps xps 0 {vdd-0.1}
vxns xns 0 {vdd-0.1}

* copies of the bleed sources at the tap's node voltages, as the drawn load renumbers its devices
xbleed_copy_p outp x1.vbleed vdd shadow_bleed
xbleed_copy_n outn x1.vbleed vdd shadow_bleed

.control
save vdd outp outn @n.xbleed_copy_p.xcopy.xm.nsg13_lv_pmos[ids] @n.xbleed_copy_n.xcopy.xm.nsg13_lv_pmos[ids]
tran 100p 450n
* averages only over a run that reached its end, as a window past the end measures zero
let outcm = v(vdd) - (v(outp) + v(outn))/2
let bleed_p = abs(@n.xbleed_copy_p.xcopy.xm.nsg13_lv_pmos[ids])
let bleed_n = abs(@n.xbleed_copy_n.xcopy.xm.nsg13_lv_pmos[ids])
let finish = time[length(time) - 1]
if finish > 449n
  meas tran outcm_mean avg outcm from=250n to=450n
  meas tran bleed_p_mean avg bleed_p from=250n to=450n
  meas tran bleed_n_mean avg bleed_n from=250n to=450n
  let outcm_mv = outcm_mean*1e3
  let bleed_p_ua = bleed_p_mean*1e6
  let bleed_n_ua = bleed_n_mean*1e6
  echo "outcm_below_vdd_mv = $&outcm_mv"
  echo "bleed_ua = $&bleed_p_ua"
  echo "bleed_ua = $&bleed_n_ua"
end
.endc
.end
