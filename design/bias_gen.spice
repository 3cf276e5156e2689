.subckt bias_gen vdd vss ibias icm vbg vgc vcmref enable enable_b

* enable
xinv_en_p enable_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives two small switch gates
xinv_en_n enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u ; as xinv_en_p
xoff_ibias ibias enable vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds the mirror's gate at vdd while disabled
xoff_vbg vbg enable_b vss vss sg13_lv_nmos w=1u l=0.13u ; empties xc_vbg and holds vbg and the reset gates at vss while disabled

* pmos mirror of ibias, 5 um by 1 um fingers
xp_ref ibias ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; 0.4 ua per square, v_sd,sat near 0.12 v
xp_stack vbg ibias vdd vdd sg13_lv_pmos w=90u l=1u ng=18 ; 37.5 ua from 16.5 ua, 0.23 v across it at ss_cold

* vbg replica stack
xm_shift vbg vbg rep_drain vss sg13_lv_nmos w=40u l=0.5u ng=8 ; about 0.3 v below vbg, so the replica runs near the vy pair's v_ds rather than at its v_gs, and its drop grows with v_t as the quad's v_gs does
xm_rep rep_drain vbg rep vss sg13_lv_nmos w=4u l=0.13u ng=2 ; two fingers of the vy pair at its current density
xr_rep rep vss vss rppd w=1u l=11u ; 0.11 v at 37.5 ua, the core's tail voltage
xc_vbg vbg vss cap_cmim w=36u l=36u ; 2 pf, holds vbg while the gates are reset

* vgc tap at three quarters of vdd
xon_gc vdd enable_b gc_top vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; opens the divider while disabled, about 0.2 kohm on against its 120 kohm
xr_gc1 gc_top vgc vss rppd w=0.5u l=58u ; 30 kohm units, 10 ua in the divider
xr_gc2 vgc gc1 vss rppd w=0.5u l=58u ; unit
xr_gc3 gc1 gc2 vss rppd w=0.5u l=58u ; unit
xr_gc4 gc2 vss vss rppd w=0.5u l=58u ; unit
xc_vgc vgc vss cap_cmim w=32u l=32u ; 1.5 pf

* vcmref, 19 copies of r_l
xr_cm1 vdd cm1 vdd rppd w=2u l=4u ; the load's r_l, on a vdd well as r_l is
xr_cm2 cm1 cm2 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm3 cm2 cm3 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm4 cm3 cm4 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm5 cm4 cm5 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm6 cm5 cm6 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm7 cm6 cm7 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm8 cm7 cm8 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm9 cm8 cm9 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm10 cm9 cm10 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm11 cm10 cm11 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm12 cm11 cm12 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm13 cm12 cm13 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm14 cm13 cm14 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm15 cm14 cm15 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm16 cm15 cm16 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm17 cm16 cm17 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm18 cm17 cm18 vdd rppd w=2u l=4u ; as xr_cm1
xr_cm19 cm18 vcmref vdd rppd w=2u l=4u ; as xr_cm1
xc_vcm vdd vcmref cap_cmim w=36u l=36u ; 2 pf to vdd so vcmref follows supply steps as r_l does

* the cascode holds the mirror output near 0.43 v at any vdd to keep dibl out of i_cm
xm_cas vcmref vbg icm vss sg13_lv_nmos w=10u l=0.5u ; v_gs near 0.37 v at 29 ua

.ends bias_gen
