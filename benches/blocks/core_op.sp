gilbert core with ideal stand-ins for its neighbours
.include ../../design/gilbert_core.spice
.option method=gear reltol=1e-4

.param vbg_set=0.80
.param wx=0.075 vyac=0.0625

* supplies and stand-ins
vdd vdd 0 {vdd}
vss vss 0 0
vbg vbg 0 {vbg_set}
vgc vgc 0 {vdd-0.3}
itail tail 0 1.5m
rlp vdd outp 552
rln vdd outn 552
iblp vdd outp 0.17m
ibln vdd outn 0.17m
clp outp 0 100f
cln outn 0 100f

* inputs through 50 ohm a side
vyps yps 0 dc {vdd-0.3} ac 0.5 sin({vdd-0.3} {vyac} 100meg)
vyns yns 0 dc {vdd-0.3} ac -0.5 sin({vdd-0.3} {-vyac} 100meg)
ryp yps vyp 50
ryn yns vyn 50
vxps xps 0 {vdd-0.1+wx}
vxns xns 0 {vdd-0.1-wx}
rxp xps vxp 50
rxn xns vxn 50
vrange range 0 0
vsettle settle 0 0

x1 vyp vyn vxp vxn outp outn tail vgc vbg range settle vdd vss gilbert_core

.control
op
let vdd_now = v(vdd)
set vdd_set = $&vdd_now
let gate_off = (v(x1.gp) - v(vbg))*1e3
echo "gate_offset_mv = $&gate_off"
let vt = v(tail)
echo "v_tail = $&vt"
let vq = v(x1.qp)
echo "v_q = $&vq"
let m1 = @n.x1.xm1.nsg13_lv_nmos[vsat]
let m3 = @n.x1.xm3.nsg13_lv_nmos[vsat]
let m4 = @n.x1.xm4.nsg13_lv_nmos[vsat]
let vov1 = @n.x1.xm1.nsg13_lv_nmos[vgt]
let vov3 = @n.x1.xm3.nsg13_lv_nmos[vgt]
let gm1 = @n.x1.xm1.nsg13_lv_nmos[gm]
echo "vsat_m1 = $&m1"
echo "vsat_m3 = $&m3"
echo "vsat_m4 = $&m4"
echo "vgt_m1 = $&vov1"
echo "vgt_m3 = $&vov3"
echo "gm_m1 = $&gm1"

ac dec 20 1k 10g
let g = mag(v(outp,outn))
let a = mag(v(x1.gp,x1.gn))
meas ac gain_100m find g at=100meg
meas ac alpha find a at=100meg
meas ac g1k find g at=1k
let gref = gain_100m/sqrt(2)
meas ac bw when g=gref fall=last
echo "gain_low = $&gain_100m"
echo "alpha_low = $&alpha"
echo "bw_low = $&bw"

alter vrange dc = $vdd_set
ac dec 20 1k 10g
let g = mag(v(outp,outn))
let a = mag(v(x1.gp,x1.gn))
meas ac gain_100m find g at=100meg
meas ac alpha find a at=100meg
let gref = gain_100m/sqrt(2)
meas ac bw when g=gref fall=last
echo "gain_high = $&gain_100m"
echo "alpha_high = $&alpha"
echo "bw_high = $&bw"
.endc
.end
