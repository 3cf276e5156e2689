tubular-tap weight offset, weight at which the 100 mhz data gain crosses zero
.include ../design/tubular_tap.spice
.include fixture.spice

.param weight=0
vsupply vdd 0 {vdd}
venable enable_drive vdd 0
vrange range_drive 0 0
vsettle settle_drive 0 0

vyps yps 0 dc {vdd-0.3} ac 0.5
vyns yns 0 dc {vdd-0.3} ac 0.5 180
vxps xps 0 {vdd-0.1+weight/2}
vxns xns 0 {vdd-0.1-weight/2}

.control
let weights = vector(5)
let gains = vector(5)
let index = 0

* signed gain at five weights around zero
foreach w -0.006 -0.003 0 0.003 0.006
  alterparam weight = $w
  reset
  ac lin 1 100meg 100meg
  let gain = real(v(outp) - v(outn))
  let const.weights[const.index] = $w
  let const.gains[const.index] = gain
  let const.index = const.index + 1
end

* least-squares line through the five points
setplot const
let dw = weights - mean(weights)
let slope = mean(dw*(gains - mean(gains)))/mean(dw*dw)
let crossing = mean(weights) - mean(gains)/slope
let offset_pct = crossing/0.150*100
echo "gain_slope = $&slope"
echo "weight_offset_pct = $&offset_pct"
.endc
.end
