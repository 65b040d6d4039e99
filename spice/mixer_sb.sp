* mixer_sb single-balanced passive mixer

.subckt mixer_sb RF BBP BBN GP GN VSS
xsp RF GP BBP VSS sg13_lv_nmos w=8u l=0.13u ng=4       ; R_on well below the 0.7 kohm source, 12 fF of gate
xsn RF GN BBN VSS sg13_lv_nmos w=8u l=0.13u ng=4       ; as xsp
.ends mixer_sb
