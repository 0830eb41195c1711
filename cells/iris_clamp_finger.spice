* iris_clamp_finger: three sg13_lv_nmos in series between D and S
* Each device sits in its own isolated PWell with its body tied to its source.

.subckt iris_clamp_finger D S G1 G2 G3
XM1 mid1 G1 S S sg13_lv_nmos w=100u l=0.13u ng=20
XM2 mid2 G2 mid1 mid1 sg13_lv_nmos w=100u l=0.13u ng=20
XM3 D G3 mid2 mid2 sg13_lv_nmos w=100u l=0.13u ng=20
.ends iris_clamp_finger
