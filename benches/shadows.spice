* copies of drawn devices, driven through vcvs by the drawn device's own node voltages, so that a
* bench reads their current and v_dssat without naming them (an extracted block renumbers its devices);
* each copy has its own mismatch draw, so no row that samples mismatch reads one
.subckt shadow_n d g s wf=1u lf=0.13u nf=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
xm dd gg ss 0 sg13_lv_nmos w={wf} l={lf} ng={nf}
.ends shadow_n

.subckt shadow_p d g s wf=1u lf=0.13u nf=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
xm dd gg ss ss sg13_lv_pmos w={wf} l={lf} ng={nf}
.ends shadow_p

* the tail mirror's output and the bleed sources, sized as xm_tail and xmb_p in their schematics
.subckt shadow_tail d g
xcopy d g 0 shadow_n wf=1680u lf=1u nf=140
.ends shadow_tail

.subckt shadow_bleed d g s
xcopy d g s shadow_p wf=66u lf=0.25u nf=8
.ends shadow_bleed
