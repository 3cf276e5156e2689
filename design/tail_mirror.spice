.subckt tail_mirror iref tail ota_tail ibias icm vss

* 2.5 um by 1 um fingers, 2.63 ua each at the diode
xm_ref iref iref vss vss sg13_lv_nmos w=47.5u l=1u ng=19 ; 1 ua per square keeps v_ov near 0.06 v
xm_tail tail iref vss vss sg13_lv_nmos w=1700u l=1u ng=680 ; 36x rather than 30x, dibl costs 16 % at 0.11 v
xm_ota_tail ota_tail iref vss vss sg13_lv_nmos w=35u l=1u ng=14 ; ota tail, dibl adds 7 % at 0.4 v
xm_ibias ibias iref vss vss sg13_lv_nmos w=10u l=1u ng=4 ; about 13 ua at vdd - 0.42 v into bias_gen
xm_icm icm iref vss vss sg13_lv_nmos w=22.5u l=1u ng=9 ; 26 ua at 0.43 v under the vcmref cascode, output common mode 0.27 v below vdd for the quad's drain room when hot

.ends tail_mirror
