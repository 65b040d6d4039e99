* mixer_sb single-balanced passive mixer

* Each switch is eight separate one-finger instances, as drawn, so that the schematic and the
* extracted core draw the same mismatch samples.
.subckt mixer_sb RF BBP BBN GP GN VSS
xsp1 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; 16 um in all, R_on low against the blocker swing at RF
xsp2 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsp3 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsp4 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsp5 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsp6 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsp7 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsp8 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn1 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn2 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn3 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn4 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn5 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn6 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn7 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn8 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
.ends mixer_sb
