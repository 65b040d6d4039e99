* mixer_sb single-balanced passive mixer

* Each switch is four separate one-finger instances, as drawn, so that the schematic and the
* extracted core draw the same mismatch samples.
.subckt mixer_sb RF BBP BBN GP GN VSS
xsp1 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; 8 um in all, R_on well below the 0.7 kohm source
xsp2 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsp3 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsp4 RF GP BBP VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn1 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn2 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn3 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
xsn4 RF GN BBN VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as xsp1
.ends mixer_sb
