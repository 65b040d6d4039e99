* mixer_sb single-balanced passive mixer

.subckt mixer_sb RF BBP BBN GP GN VSS
xsp RF GP BBP VSS sg13_lv_nmos w=8u l=0.13u ng=4
xsn RF GN BBN VSS sg13_lv_nmos w=8u l=0.13u ng=4
.ends mixer_sb
