.subckt tail_mirror iref tail ota_tail ibias icm enable_b vss

* 12 um by 1 um units, every output a whole number of them: the extracted mirror has one device
* a finger, and 2.5 um units made idd four times slower (67 s against 17 s at tt)
xm_ref iref iref vss vss sg13_lv_nmos w=48u l=1u ng=4 ; 1 ua per square keeps v_ov near 0.06 v
xm_tail tail iref vss vss sg13_lv_nmos w=1680u l=1u ng=140 ; 35x rather than 30x, dibl costs 16 % at 0.11 v
xm_ota_tail ota_tail iref vss vss sg13_lv_nmos w=36u l=1u ng=3 ; ota tail, dibl adds 7 % at 0.4 v
xm_ibias ibias iref vss vss sg13_lv_nmos w=12u l=1u ; about 16 ua at vdd - 0.42 v into bias_gen
xm_icm icm iref vss vss sg13_lv_nmos w=24u l=1u ng=2 ; 26 ua at 0.43 v under the vcmref cascode, output common mode 0.27 v below vdd for the quad's drain room when hot
xoff iref enable_b vss vss sg13_lv_nmos w=2u l=0.13u ; takes iref to vss while disabled, about 15 mv at 50 ua, so every output is off

.ends tail_mirror
